# ----------------------------------------------------------------------------
# tests/cases/stick_two_rows_past_top.toml
# Upper tie left unmirrored, so it reaches past the top edge
# ----------------------------------------------------------------------------

cell      = "case_two_rows_past_top"
kit       = "ihp-sg13g2"
sites     = 30
site_rows = 2
ports     = ["VBN", "VCC", "VEE"]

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
x      = 0.185
