# ----------------------------------------------------------------------------
# tests/cases/stick_garbled.toml
# A stick cut off in the middle of a table
# ----------------------------------------------------------------------------

cell  = "case_garbled"
kit   = "ihp-sg13g2"
sites = 30
ports = ["A", "VBN", "VCC", "VEE"]

[[device]]
name   = "q1"
pcell  = "npn13G2"
params = { Nx = 1, le = "0.9u",
