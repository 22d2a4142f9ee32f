# ----------------------------------------------------------------------------
# tests/cases/stick_missing_param.toml
# The HBT without its emitter width
# ----------------------------------------------------------------------------

cell  = "case_good"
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

# right edge of the PCell lands exactly on the cell edge
[[device]]
name   = "q1"
pcell  = "npn13G2"
params = { Nx = 1, le = "0.9u" }
row    = "pair"
x      = 11.05

[[pin]]
net   = "A"
layer = "Metal2"
track = 10
span  = [8.4, 10.6]
