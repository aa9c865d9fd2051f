# -----------------------------------------------------------------------------
# gate_vdd.toml  recipe of the inverter with a gate on VDD
# -----------------------------------------------------------------------------
[cell]
name = "gate_vdd"

[pins]
A = "input"
Y = "output"
