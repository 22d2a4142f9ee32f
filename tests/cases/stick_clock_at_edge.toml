# ----------------------------------------------------------------------------
# tests/cases/stick_clock_at_edge.toml
# Clock pin running 0.01 um into the edge inset
# ----------------------------------------------------------------------------

cell  = "case_clock_at_edge"
kit   = "ihp-sg13g2"
sites = 30
ports = ["CK", "VBN", "VCC", "VEE"]

[[pin]]
net   = "CK"
layer = "Metal3"
track = 7
span  = [0.47, 13.92]
