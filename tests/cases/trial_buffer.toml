# -----------------------------------------------------------------------------
# trial_buffer.toml  recipe of the buffer trial cell
# -----------------------------------------------------------------------------
[cell]
name = "trial_buffer"

[pins]
A = "input"
X = "output"
