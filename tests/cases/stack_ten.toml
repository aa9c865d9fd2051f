# -----------------------------------------------------------------------------
# stack_ten.toml  recipe of the 10-device stack trial
# -----------------------------------------------------------------------------
[cell]
name = "stack_ten"

[pins]
A = "input"
Y = "output"

[solver]
work = 2.0
