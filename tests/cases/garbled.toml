# -----------------------------------------------------------------------------
# garbled.toml  recipe for the garbled schematic
# -----------------------------------------------------------------------------
[cell]
name = "garbled"

[pins]
A = "input"
Y = "output"
