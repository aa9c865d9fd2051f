# -----------------------------------------------------------------------------
# trial_dfrq.toml  recipe of the flip-flop with reset, four-track trial
# -----------------------------------------------------------------------------
[cell]
name     = "trial_dfrq"
function = "master-slave flip-flop, Q = D on the rising edge of CLK, Q = 0 while RESET_B = 0"

[pins]
CLK     = "input"
D       = "input"
RESET_B = "input"
Q       = "output"

# The reset devices stand at the VSS end of their stacks, so NM and NS are held
# at VSS while RESET_B = 1 and join no storage node.
[[pair]]
phase = "CLK = 1"
sides = [["XM", "FM"], ["M", "XS"]]

[[pair]]
phase = "CLK = 0"
sides = [["XS", "Q"], ["QB"]]

[solver]
work = 20.0
