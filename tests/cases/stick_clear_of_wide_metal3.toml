# ----------------------------------------------------------------------------
# tests/cases/stick_clear_of_wide_metal3.toml
# The same second net one track further from the wide wire
# ----------------------------------------------------------------------------

cell  = "case_wide"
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
layer  = "Metal3"
track  = 20
tracks = 2
span   = [1.0, 5.0]

[[wire]]
net   = "Q"
layer = "Metal3"
track = 23
span  = [1.0, 5.0]
