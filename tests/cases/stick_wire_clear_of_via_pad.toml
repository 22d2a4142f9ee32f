# ----------------------------------------------------------------------------
# tests/cases/stick_wire_clear_of_via_pad.toml
# The same wire one track further from the via pad
# ----------------------------------------------------------------------------

cell  = "case_pad"
kit   = "ihp-sg13g2"
sites = 30
ports = ["VBN", "VCC", "VEE"]

[rows]
tie = 0.185

[[device]]
name   = "tie"
pcell  = "ptap1"
params = { w = "14.03u", l = "0.36u" }
row    = "tie"
x      = 0.185

# a lone Via2 whose Metal2 pad grows to 0.38 um square for M2.d
[[via]]
net    = "P"
layers = ["Metal2", "Metal3"]
column = 10
row    = 20

[[wire]]
net   = "Q"
layer = "Metal2"
track = 12
span  = [7.0, 10.0]
