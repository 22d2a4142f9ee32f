# ----------------------------------------------------------------------------
# tests/cases/stick_row_order.toml
# Two devices of one row listed right to left
# ----------------------------------------------------------------------------

cell  = "case_row_order"
kit   = "ihp-sg13g2"
sites = 30
ports = ["VBN", "VCC", "VEE"]

[rows]
pair = 10.0

[[device]]
name   = "q2"
pcell  = "npn13G2"
params = { Nx = 1, le = "0.9u", we = "0.07u" }
row    = "pair"
x      = 8.005

[[device]]
name   = "q1"
pcell  = "npn13G2"
params = { Nx = 1, le = "0.9u", we = "0.07u" }
row    = "pair"
x      = 3.505
