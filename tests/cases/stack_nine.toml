# -----------------------------------------------------------------------------
# stack_nine.toml  recipe of the 9-device stack trial
# -----------------------------------------------------------------------------
[cell]
name = "stack_nine"

[pins]
A = "input"
Y = "output"

[solver]
work = 2.0
