# Corner whose resistor section differs from the kit sections of corners.py
kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "slow"
process = "ss"
res     = "bcs"
cap     = "wcs"
hbt     = "wcs"
vdd     = 2.565
temp    = 125
params  = {vbe = 0.82}
