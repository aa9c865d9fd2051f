# -----------------------------------------------------------------------------
# wide.toml  over-wide inverter whose recipe forbids folding
# -----------------------------------------------------------------------------
[cell]
name    = "wide"
folding = false

[pins]
A = "input"
Y = "output"
