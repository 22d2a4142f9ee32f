* cml_buf_x1_arc.sp: differential A to Y delay of one loaded cml_buf_x1
* ----------------------------------------------------------------------------
* benches/cml_buf_x1_arc.sp
* Second simulation for the Liberty delay cross-check
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/cross.py on the extracted netlists, whose
* header.sp holds the corner, the temperature, the cells and the parameters
* vdd, vbe, slew (20-80%) and load. A and A_N ramp together once, from the
* operating point, between the L1 levels of the corner's vbe. The deck prints
* the differential crossings and the levels and slew of Y, from which the
* script finds the single-ended delay.

.include header.sp

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

.param low  = {vdd - vbe - 0.20}
.param high = {vdd - vbe + 0.05}
.param ramp = {slew / 0.6}

vcc   VCC 0 {vdd}
iref  VCC VBN 50u
xbias VBN VCC 0 bias_mirror
va    A   0 pulse({low} {high} 100p {ramp} {ramp} 10n 20n)
vb    A_N 0 pulse({high} {low} 100p {ramp} {ramp} 10n 20n)

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xdut  A A_N Y Y_N VBN VCC 0 cml_buf_x1
cy    Y   0 {load}
cyn   Y_N 0 {load}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
tran 0.1p 1.1n 0 0.1p

let a_diff = v(a) - v(a_n)
let y_diff = v(y) - v(y_n)
meas tran in_cross  when a_diff=0 rise=1
meas tran out_cross when y_diff=0 rise=1
meas tran a_at_cross find v(a) when a_diff=0 rise=1
meas tran y_at_cross find v(y) when y_diff=0 rise=1

* Y before the ramp and settled 1 ns after it
meas tran y_start find v(y) at=90p
meas tran y_end   find v(y) at=1.1n
let y_20 = y_start + 0.2 * (y_end - y_start)
let y_80 = y_start + 0.8 * (y_end - y_start)
meas tran t_20 when v(y)=$&y_20 rise=1
meas tran t_80 when v(y)=$&y_80 rise=1

let diff_delay = (out_cross - in_cross) * 1e12
let y_slew = (t_80 - t_20) * 1e12
echo "diff_delay_ps = $&diff_delay"
echo "a_at_cross_v = $&a_at_cross"
echo "y_at_cross_v = $&y_at_cross"
echo "y_start_v = $&y_start"
echo "y_end_v = $&y_end"
echo "y_slew_ps = $&y_slew"
.endc
.end
