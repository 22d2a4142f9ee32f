# ----------------------------------------------------------------------------
# tests/cases/current_first_straps.toml
# Straps and cuts of the first cml_buf_x1 (review finding F2)
# ----------------------------------------------------------------------------

cell  = "cml_buf_x1"
kit   = "ihp-sg13g2"
sites = 30
ports = ["A", "A_N", "Y", "Y_N", "VBN", "VCC", "VEE"]

[rows]
pair = 10.0
load = 15.6

[[device]]
names  = ["qa", "qb"]
pcell  = "npn13G2"
params = { Nx = 1, le = "0.9u", we = "0.07u" }
row    = "pair"
x      = 3.505
step   = 9

[[device]]
names  = ["rlyn", "rly"]
pcell  = "rppd"
params = { w = "2u", l = "0.6u" }
row    = "load"
x      = 2.5
step   = 10

# output strap, 0.20 um Metal2
[[wire]]
net     = "Y"
layer   = "Metal2"
track   = 17
span    = [11.0, 15.0]
carries = ["qb.c"]

# single cuts on the collector and the load
[[via]]
net     = "Y"
layers  = ["Metal1", "Metal2"]
column  = 17
row     = 27
carries = ["qb.c"]

[[via]]
net     = "Y"
layers  = ["Metal1", "Metal2"]
column  = 17
row     = 37
carries = ["rly.n"]
