* lane_tap: decoupling capacitance between VCC and VEE
* ----------------------------------------------------------------------------
* benches/lane_tap.sp
* lane_tap capacitance from a small-signal run
* ----------------------------------------------------------------------------
*
* VBN is held by a source, as the bias mirror holds it in a lane. The
* capacitance is taken from the current into VCC at 10 MHz, where the MIM's
* series resistance is negligible.

vcc   VCC 0 dc {vdd} ac 1
vbn   VBN 0 0.7
xtap  VBN VCC 0 lane_tap

.control
ac lin 1 10meg 10meg
let decap = imag(-i(vcc)) / (2 * pi * 10e6) * 1e12
echo "decap_pf = $&decap"
.endc
.end
