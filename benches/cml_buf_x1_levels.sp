* cml_buf_x1_levels.sp: settled output levels and swing at 1 GHz, fanout 2
* ----------------------------------------------------------------------------
* benches/cml_buf_x1_levels.sp
* cml_buf_x1 output levels against the L1 bounds
* ----------------------------------------------------------------------------
*
* header.sp holds the corner, the extracted cml_buf_x1 and bias_stand_in,
* and the parameters vcc, vbe (the corner's) and replica. With replica = 1
* the L1 drive and the output bounds follow a replica npn13G2 at 1 mA, as
* at -40 C, where the corner's vbe is too low. Three extracted cells share
* nets, and their operating point needs gmin 1e-10 (design review row F5).

.include header.sp
.options gmin=1e-10

* The stand-in bias, started at 0 V, left the operating point of the tt
* case singular; this starts it near its own level.
.nodeset v(VBN)=0.7

* supply, bias and the Vbe the drive is built on
vcc   VCC 0 {vcc}
xbias VBN VCC 0 bias_stand_in
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u
bvbe  vdrive 0 V = {replica} * (v(VCC) - v(rep)) + (1 - {replica}) * {vbe}

* L1 drive, A low for the first half of each 1 GHz period
vsq   sq 0 pulse(0 1 0.1n 20p 20p 0.48n 1n)
ba    A   0 V = v(VCC) - v(vdrive) - 0.20 + 0.25 * v(sq)
bb    A_N 0 V = v(VCC) - v(vdrive) + 0.05 - 0.25 * v(sq)

* buffer under test and two load inputs
xdut  A A_N Y  Y_N  VBN VCC 0 cml_buf_x1
xl1   Y Y_N Z1 Z1_N VBN VCC 0 cml_buf_x1
xl2   Y Y_N Z2 Z2_N VBN VCC 0 cml_buf_x1

.control
tran 1p 7n

* settled levels 20 ps before the input edges at 6.1 and 6.6 ns
meas tran y_low   find v(y)   at=6.08n
meas tran y_high  find v(y)   at=6.58n
meas tran yn_high find v(y_n) at=6.08n
meas tran yn_low  find v(y_n) at=6.58n
meas tran y_max   max  v(y)   from=5n to=7n
meas tran y_min   min  v(y)   from=5n to=7n
meas tran yn_max  max  v(y_n) from=5n to=7n
meas tran yn_min  min  v(y_n) from=5n to=7n
meas tran vcc_v   find v(vcc)    at=6n
meas tran vbe_v   find v(vdrive) at=6n

* margins to the L1 output bounds, each output apart
let highest_zero = vcc_v - vbe_v - 0.13
let lowest_one   = vcc_v - vbe_v - 0.02
let y_low_margin  = (highest_zero - y_low) * 1000
let yn_low_margin = (highest_zero - yn_low) * 1000
let y_high_margin  = (y_high - lowest_one) * 1000
let yn_high_margin = (yn_high - lowest_one) * 1000
let y_swing  = (y_max - y_min) * 1000
let yn_swing = (yn_max - yn_min) * 1000

echo "y_low_v = $&y_low"
echo "y_high_v = $&y_high"
echo "yn_low_v = $&yn_low"
echo "yn_high_v = $&yn_high"
echo "vbe_drive_v = $&vbe_v"
echo "low_margin_mv = $&y_low_margin"
echo "low_margin_mv = $&yn_low_margin"
echo "high_margin_mv = $&y_high_margin"
echo "high_margin_mv = $&yn_high_margin"
echo "swing_mv = $&y_swing"
echo "swing_mv = $&yn_swing"
echo "swing_y_mv = $&y_swing"
.endc
.end
