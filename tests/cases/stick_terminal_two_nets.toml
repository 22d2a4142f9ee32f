# ----------------------------------------------------------------------------
# tests/cases/stick_terminal_two_nets.toml
# A wire and a via that put two nets on one emitter
# ----------------------------------------------------------------------------

cell  = "case_two_nets"
kit   = "ihp-sg13g2"
sites = 30
ports = ["A", "VBN", "VCC", "VEE"]

[rows]
tie  = 0.185
pair = 10.0

[[device]]
name   = "tie"
pcell  = "ptap1"
params = { w = "14.03u", l = "0.36u" }
row    = "tie"
x      = 0.185

[[device]]
name   = "q1"
pcell  = "npn13G2"
params = { Nx = 1, le = "0.9u", we = "0.07u" }
row    = "pair"
x      = 7.285

[[wire]]
net   = "tail"
layer = "Metal2"
track = 15
span  = [8.0, 12.0]
lands = ["q1.e"]

[[via]]
net    = "A"
layers = ["Metal2", "Metal3"]
at     = "q1.e"
row    = 24
