# -----------------------------------------------------------------------------
# trial_tie.toml  recipe of the tie trial cell
# -----------------------------------------------------------------------------
[cell]
name = "trial_tie"

[pins]
Y = "output"
