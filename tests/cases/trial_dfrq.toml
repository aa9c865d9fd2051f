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

# The reset devices stand at the VSS end of their stacks. NM joins FM whenever
# M = 1, and NS joins QB whenever XS = 1, so each stack node stands on the side
# of the node it joins.
[[pair]]
phase = "CLK = 1"
sides = [["XM", "FM", "NM"], ["M", "XS"]]

[[pair]]
phase = "CLK = 0"
sides = [["XS", "Q"], ["QB", "NS"]]

[solver]
work  = 12.0
sites = 40
