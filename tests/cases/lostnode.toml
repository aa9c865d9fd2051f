# -----------------------------------------------------------------------------
# lostnode.toml  names storage node X, which the schematic does not have
# -----------------------------------------------------------------------------
[cell]
name = "lostnode"

[pins]
A = "input"
Y = "output"

[storage]
nodes = ["X", "Y"]
pairs = [["X", "Y"]]
