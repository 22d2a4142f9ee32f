# ----------------------------------------------------------------------------
# tests/cases/current_case.toml
# Wires and vias for the current check, against current_case.json
# ----------------------------------------------------------------------------

cell  = "case_current"
kit   = "ihp-sg13g2"
sites = 30
ports = ["VCC", "VEE", "VBN"]

[rows]
low  = 2.0
high = 20.0

[[device]]
name   = "rd"
count  = 4
pcell  = "rppd"
params = { w = "1u", l = "1.27u" }
row    = "low"
x      = 0.94
step   = 6

[[device]]
names  = ["q1", "q2", "q3", "q4", "q5"]
pcell  = "npn13G2"
params = { Nx = 1, le = "0.9u", we = "0.07u" }
row    = "high"
x      = 1.0
step   = 5

[[device]]
names  = ["rl1", "rb"]
pcell  = "rppd"
params = { w = "2u", l = "0.6u" }
row    = "high"
x      = 26.0
step   = 1

# 0.40 mA in a 0.20 um Metal2 wire, exactly its capacity
[[wire]]
net     = "Y"
layer   = "Metal2"
track   = 10
span    = [10.0, 14.0]
carries = ["q1.c"]

# 0.42 mA, which needs 0.21 um
[[wire]]
net     = "Z"
layer   = "Metal2"
track   = 12
span    = [10.0, 14.0]
carries = ["q2.c"]

# 1.0 mA through two Via1 cuts, then through three
[[via]]
net    = "W"
layers = ["Metal1", "Metal2"]
column = 14
row    = 30
cuts   = [2, 1]
carries = ["q3.c"]

[[via]]
net    = "W"
layers = ["Metal1", "Metal2"]
column = 20
row    = 30
cuts   = [3, 1]
carries = ["q3.c"]

# the series path q1.c to rl1.n, named from the load side
[[wire]]
net     = "Y"
layer   = "Metal2"
track   = 16
tracks  = 2
span    = [10.0, 14.0]
carries = ["rl1.n"]

# four slices gathered
[[wire]]
net     = "VEE"
layer   = "Metal3"
track   = 12
tracks  = 3
span    = [1.0, 13.0]
carries = ["rd1.n", "rd2.n", "rd3.n", "rd4.n"]

# two emitters with unequal currents
[[wire]]
net     = "tail2"
layer   = "Metal3"
track   = 20
tracks  = 2
span    = [1.0, 13.0]
carries = ["q4.e", "q5.e"]

# a supply bar that names nothing
[[wire]]
net   = "VEE"
layer = "Metal3"
track = 24
span  = [1.0, 13.0]
