# ----------------------------------------------------------------------------
# tests/cases/stick_array_written.toml
# The three slices of stick_array.toml written out one by one
# ----------------------------------------------------------------------------

cell  = "case_array"
kit   = "ihp-sg13g2"
sites = 30
ports = ["VBN", "VCC", "VEE"]

[rows]
slice = 3.80

[[device]]
name   = "m1"
pcell  = "nmos"
params = { w = "4u", l = "0.5u", ng = 2 }
row    = "slice"
x      = 0.41

[[device]]
name   = "m2"
pcell  = "nmos"
params = { w = "4u", l = "0.5u", ng = 2 }
row    = "slice"
x      = 3.29

[[device]]
name   = "m3"
pcell  = "nmos"
params = { w = "4u", l = "0.5u", ng = 2 }
row    = "slice"
x      = 6.17

[[rect]]
net   = "s1"
layer = "Metal1"
box   = [0.48, 2.95, 2.40, 3.40]

[[rect]]
net   = "s2"
layer = "Metal1"
box   = [3.36, 2.95, 5.28, 3.40]

[[rect]]
net   = "s3"
layer = "Metal1"
box   = [6.24, 2.95, 8.16, 3.40]

[[via]]
net     = "tail"
layers  = ["Metal1", "Metal2"]
at      = "m1.d"
column  = 3
carries = ["m1.d"]

[[via]]
net     = "tail"
layers  = ["Metal1", "Metal2"]
at      = "m2.d"
column  = 9
carries = ["m2.d"]

[[via]]
net     = "tail"
layers  = ["Metal1", "Metal2"]
at      = "m3.d"
column  = 15
carries = ["m3.d"]

[[wire]]
net     = "tail"
layer   = "Metal2"
track   = 3
span    = [4.65, 7.08]
carries = ["m1.d"]

[[wire]]
net     = "tail"
layer   = "Metal2"
track   = 9
span    = [4.65, 7.08]
carries = ["m2.d"]

[[wire]]
net     = "tail"
layer   = "Metal2"
track   = 15
span    = [4.65, 7.08]
carries = ["m3.d"]
