# -----------------------------------------------------------------------------
# trial_nand2.toml  recipe of the NAND trial cell
# -----------------------------------------------------------------------------
[cell]
name = "trial_nand2"

[pins]
A = "input"
B = "input"
Y = "output"
