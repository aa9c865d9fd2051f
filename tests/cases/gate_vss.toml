# -----------------------------------------------------------------------------
# gate_vss.toml  recipe of the inverter with a gate on VSS
# -----------------------------------------------------------------------------
[cell]
name = "gate_vss"

[pins]
A = "input"
Y = "output"
