# ----------------------------------------------------------------------------
# tests/cases/stick_clock_inset.toml
# Clock pin stopping exactly one track inside both edges
# ----------------------------------------------------------------------------

cell  = "case_clock_inset"
kit   = "ihp-sg13g2"
sites = 30
ports = ["CK", "VBN", "VCC", "VEE"]

[[pin]]
net   = "CK"
layer = "Metal3"
track = 7
span  = [0.48, 13.92]
