# ----------------------------------------------------------------------------
# tests/cases/stick_off_grid.toml
# A wire end 2 nm off the manufacturing grid
# ----------------------------------------------------------------------------

cell  = "case_grid"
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
track = 20
span  = [1.0, 5.002]
