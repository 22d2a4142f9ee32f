# ----------------------------------------------------------------------------
# tests/cases/stick_three_rows.toml
# A cell three rows tall, which the template has no class for
# ----------------------------------------------------------------------------

cell      = "case_three_rows"
kit       = "ihp-sg13g2"
sites     = 30
site_rows = 3
ports     = ["VBN", "VCC", "VEE"]

[rows]
tie = 0.185

[[device]]
name   = "tie"
pcell  = "ptap1"
params = { w = "14.03u", l = "0.36u" }
row    = "tie"
x      = 0.185
