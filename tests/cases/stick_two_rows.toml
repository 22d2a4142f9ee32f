# ----------------------------------------------------------------------------
# tests/cases/stick_two_rows.toml
# Two-row cell: a tie under each VEE rail
# ----------------------------------------------------------------------------

cell      = "case_two_rows"
kit       = "ihp-sg13g2"
sites     = 30
site_rows = 2
ports     = ["A", "CK", "VBN", "VCC", "VEE"]

# The upper tie is mirrored about its origin, so that it sits under the top
# VEE rail as the lower one sits under the bottom rail.
[rows]
tie     = 0.185
tie_top = 60.295

[[device]]
name   = "tie"
pcell  = "ptap1"
params = { w = "14.03u", l = "0.36u" }
row    = "tie"
x      = 0.185

[[device]]
name   = "tie_top"
pcell  = "ptap1"
params = { w = "14.03u", l = "0.36u" }
row    = "tie_top"
orient = "MX"
x      = 0.185

# crosses the shared VCC rail between the rows
[[wire]]
net   = "A"
layer = "Metal2"
track = 10
span  = [20.0, 40.0]

[[pin]]
net   = "A"
layer = "Metal2"
track = 10
span  = [38.0, 40.0]

# clock track of the upper row, one track inside both edges
[[pin]]
net   = "CK"
layer = "Metal3"
track = 137
span  = [0.48, 13.92]
