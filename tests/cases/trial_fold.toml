# -----------------------------------------------------------------------------
# trial_fold.toml  recipe of the folded inverter
# -----------------------------------------------------------------------------
[cell]
name     = "trial_fold"
function = "Y = !A"

[pins]
A = "input"
Y = "output"
