# -----------------------------------------------------------------------------
# trial_refused_order.toml  recipe of the refused-order trial
# -----------------------------------------------------------------------------
[cell]
name = "trial_refused_order"

[pins]
A  = "input"
B  = "input"
Y0 = "output"
Y1 = "output"

# The cell places at 10 sites only after its first held order is refused.
[solver]
sites = 10
