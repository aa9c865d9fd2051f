# -----------------------------------------------------------------------------
# qcrit_fixture.toml  upset target of the comparator fixture
# -----------------------------------------------------------------------------
[[cell]]
name   = "qcrit_fixture"
output = "Q"
state  = { n = 1, Q = 1 }

[[cell.node]]
net   = "n"
phase = "CLK = 0"
