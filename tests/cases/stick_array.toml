# ----------------------------------------------------------------------------
# tests/cases/stick_array.toml
# Three slices written once with a count and a step
# ----------------------------------------------------------------------------

cell  = "case_array"
kit   = "ihp-sg13g2"
sites = 30
ports = ["VBN", "VCC", "VEE"]

[rows]
slice = 3.80

[[device]]
name   = "m"
count  = 3
pcell  = "nmos"
params = { w = "4u", l = "0.5u", ng = 2 }
row    = "slice"
x      = 0.41
step   = 6

[[rect]]
nets  = ["s1", "s2", "s3"]
layer = "Metal1"
box   = [0.48, 2.95, 2.40, 3.40]
step  = 6

[[via]]
net     = "tail"
count   = 3
layers  = ["Metal1", "Metal2"]
at      = ["m1.d", "m2.d", "m3.d"]
column  = 3
step    = 6
carries = [["m1.d"], ["m2.d"], ["m3.d"]]

[[wire]]
net     = "tail"
count   = 3
layer   = "Metal2"
track   = 3
step    = 6
span    = [4.65, 7.08]
carries = [["m1.d"], ["m2.d"], ["m3.d"]]
