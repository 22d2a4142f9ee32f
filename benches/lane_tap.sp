* lane_tap: decoupling capacitance between VCC and VEE
* ----------------------------------------------------------------------------
* benches/lane_tap.sp
* lane_tap capacitance from a small-signal run
* ----------------------------------------------------------------------------
*
* VBN comes from bias_mirror with its 50 uA reference, as in a lane. The
* capacitance is taken from the current into the tap's own VCC at 10 MHz,
* where the MIM's series resistance is negligible.

vcc   VCC 0 dc {vdd} ac 1
iref  VCC VBN 50u
xbias VBN VCC 0 bias_mirror
vtap  VCC VCC_TAP 0
xtap  VBN VCC_TAP 0 lane_tap

.control
ac lin 1 10meg 10meg
let decap = imag(i(vtap)) / (2 * pi * 10e6) * 1e12
echo "decap_pf = $&decap"
.endc
.end
