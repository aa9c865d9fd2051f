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

# RESET_B = 0 clears Q in either clock phase. NM and NS stand at 0 in both
# stored states while RESET_B = 1, and the .ic of a stored 0 sets them to 1,
# from where the reset devices pull them down within the first picoseconds.
# They are listed so that the upset bench has a level for every pair net.
[logic]
kind                 = "flip_flop"
output               = "Q"
clock                = "CLK"
data                 = "D"
reset                = "RESET_B"
clock_max_transition = 0.50
state                = { XM = 0, M = 1, FM = 0, NM = 0, XS = 1, QB = 0, NS = 0, Q = 1 }

[solver]
work  = 12.0
sites = 40
