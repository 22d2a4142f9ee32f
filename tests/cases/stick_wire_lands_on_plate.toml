# ----------------------------------------------------------------------------
# tests/cases/stick_wire_lands_on_plate.toml
# A wire of the emitter's own net lands on its plate
# ----------------------------------------------------------------------------

cell  = "case_plate"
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

# emitter plate spans x 6.36 to 8.21, over the right half of track 17
[[device]]
name   = "q1"
pcell  = "npn13G2"
params = { Nx = 1, le = "0.9u", we = "0.07u" }
row    = "pair"
x      = 7.285

[[wire]]
net   = "tail"
layer = "Metal2"
track = 17
span  = [8.0, 12.0]
lands = ["q1.e"]
