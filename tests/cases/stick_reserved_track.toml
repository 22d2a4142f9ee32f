# ----------------------------------------------------------------------------
# tests/cases/stick_reserved_track.toml
# A wire on the template's clock guard track
# ----------------------------------------------------------------------------

cell  = "case_reserved"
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
net   = "P"
layer = "Metal3"
track = 9
span  = [1.0, 5.0]
