# -----------------------------------------------------------------------------
# lostnode.toml  names pair net X, which the schematic does not have
# -----------------------------------------------------------------------------
[cell]
name = "lostnode"

[pins]
A = "input"
Y = "output"

# the schematic calls the inner node M
[[pair]]
phase = "A = 0"
sides = [["X"], ["Y"]]
