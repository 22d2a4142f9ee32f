# ----------------------------------------------------------------------------
# tests/cases/stick_beside_wide_metal2.toml
# A second net on the track beside a two-track Metal2 wire
# ----------------------------------------------------------------------------

cell  = "case_wide_m2"
kit   = "ihp-sg13g2"
sites = 30
ports = ["A", "VBN", "VCC", "VEE"]

[rows]
tie = 0.185

[[device]]
name   = "tie"
pcell  = "ptap1"
params = { w = "14.03u", l = "0.36u" }
row    = "tie"
x      = 0.185

[[wire]]
net    = "P"
layer  = "Metal2"
track  = 10
tracks = 2
span   = [8.0, 12.0]

[[wire]]
net   = "Q"
layer = "Metal2"
track = 12
span  = [8.0, 12.0]
