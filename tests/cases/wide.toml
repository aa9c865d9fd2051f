# -----------------------------------------------------------------------------
# wide.toml  recipe for the over-wide inverter
# -----------------------------------------------------------------------------
[cell]
name = "wide"

[pins]
A = "input"
Y = "output"
