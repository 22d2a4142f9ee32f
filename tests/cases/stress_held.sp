* stress_held.sp: highest terminal voltages of devices at fixed voltages
* ----------------------------------------------------------------------------
* tests/cases/stress_held.sp
* Case for the searches of felane/characterise/stress.py
* ----------------------------------------------------------------------------
*
* Slice 1: Vds 1.1 V, Vgs 0.2 V, Vgd -0.9 V. Slice 2: Vgs vdd - 0.1 V, so
* vdd = 1.4 puts the highest pair (1.3 V) in slice 2 and vdd = 1.0 leaves it
* at slice 1; gate 2 to bulk is vdd and must not count. HBT 1: Vce 0.9 V,
* forward Vbe. HBT 2: Vce -0.7 V, reverse Vbe 0.4 V, forward Vbc 0.3 V.

vd1 d1 0 1.2
vg1 g1 0 0.3
vd2 d2 0 0.9
vg2 g2 0 {vdd}
vs  s  0 0.1
vc1 c1 0 1.0
vb1 b1 0 0.9
ve1 e1 0 0.1
vc2 c2 0 0.5
vb2 b2 0 0.8
ve2 e2 0 1.2
xa  d1 g1 d2 g2 s c1 b1 e1 c2 b2 e2 0 held_pair

.control
op
*@ mos     mos_v     xa
*@ vce     vce_v     xa
*@ vbe_rev vbe_rev_v xa
*@ vbc_fwd vbc_fwd_v xa
.endc
.end
