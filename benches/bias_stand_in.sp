* bias_stand_in.sp: 50 uA reference into a fifth of a tail slice
* ----------------------------------------------------------------------------
* benches/bias_stand_in.sp
* VBN reference until bias_mirror is drawn
* ----------------------------------------------------------------------------
*
* A slice is sg13_lv_nmos w=4u l=0.5u ng=2 over rppd w=1u l=1.27u. The
* reference device is a fifth of its width, and its degeneration is five
* of the slice resistors in series, so 50 uA gives the slice Vgs for 0.25 mA.
* The core takes its reference from outside, for benches that switch it.

.subckt bias_stand_in_core VBN VEE
xmref VBN VBN sref VEE sg13_lv_nmos w=0.8u l=0.5u ng=1
xrd1  sref r1  VEE rppd w=1u l=1.27u
xrd2  r1   r2  VEE rppd w=1u l=1.27u
xrd3  r2   r3  VEE rppd w=1u l=1.27u
xrd4  r3   r4  VEE rppd w=1u l=1.27u
xrd5  r4   VEE VEE rppd w=1u l=1.27u
.ends

.subckt bias_stand_in VBN VCC VEE
iref  VCC VBN 50u
xcore VBN VEE bias_stand_in_core
.ends
