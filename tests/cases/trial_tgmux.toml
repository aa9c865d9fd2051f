# -----------------------------------------------------------------------------
# trial_tgmux.toml  recipe of the transmission-gate mux trial cell
# -----------------------------------------------------------------------------
[cell]
name = "trial_tgmux"

[pins]
A0 = "input"
A1 = "input"
S  = "input"
Y  = "output"
