* bias_mirror_startup: VBN settling at power-up and when a row switches
* ----------------------------------------------------------------------------
* benches/bias_mirror_startup.sp
* VBN of one bias_mirror under a row of eight cells
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py. A row of eight extracted cml_buf_x1
* takes VBN from the extracted bias_mirror, and one L1 source drives all
* eight, so the row switches together. In the first run VCC and the 50 uA
* reference ramp up together in 10 ns with the inputs still, and the
* settling time is the last moment, counted from the start of the ramp, at
* which VBN lies more than 1% from its mean over the last 5 ns. In the
* second run the row switches at 1 GHz from its operating point, and the
* settling time is counted from the row's edge at 1 ns until VBN stays
* within 1% of its value before that edge.

.param up = 0
.param tfirst = 1
vcc    VCC 0 {vdd}
vramp  VCC_R 0 pwl(0 {up * vdd} 10n {vdd})
iref   VCC_R VBN pwl(0 {up * 50u} 10n 50u)
xbm    VBN VCC_R 0 bias_mirror
irep   rep 0 1m
xrep   VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u

* L1 drive on the ramping supply, 8 ps edges at 1 GHz from tfirst. The
* power-up run puts the first edge past its end, because every pulse
* corner is a breakpoint that shortens the time step.
vsq    sq 0 pulse(0 1 {tfirst} 8p 8p 492p 1n)
ba     A   0 V = max(v(VCC_R) - v(VCC) + v(rep) + 0.05 - 0.25 * v(sq), 0)
bb     A_N 0 V = max(v(VCC_R) - v(VCC) + v(rep) - 0.20 + 0.25 * v(sq), 0)

x0     A A_N Y0 Y0_N VBN VCC_R 0 cml_buf_x1
x1     A A_N Y1 Y1_N VBN VCC_R 0 cml_buf_x1
x2     A A_N Y2 Y2_N VBN VCC_R 0 cml_buf_x1
x3     A A_N Y3 Y3_N VBN VCC_R 0 cml_buf_x1
x4     A A_N Y4 Y4_N VBN VCC_R 0 cml_buf_x1
x5     A A_N Y5 Y5_N VBN VCC_R 0 cml_buf_x1
x6     A A_N Y6 Y6_N VBN VCC_R 0 cml_buf_x1
x7     A A_N Y7 Y7_N VBN VCC_R 0 cml_buf_x1

.control

* power-up, inputs still
tran 0.2n 60n uic
*@ mos mos_max_v xbm
meas tran vbn_final avg v(vbn) from=55n to=60n
let outside = abs(v(vbn) - vbn_final) gt 0.01 * vbn_final
let settle = vecmax(time * outside) * 1e9
echo "vbn_settle_ns = $&settle"
echo "vbn_final_v = $&vbn_final"

* the row switching together from its operating point
alterparam up = 1
alterparam tfirst = 1n
reset
tran 1p 1.6n 0 10p
*@ mos mos_max_v xbm
meas tran vbn_before find v(vbn) at=0.99n
let window = (time gt 1n) and (time lt 1.5n)
let outside = (abs(v(vbn) - vbn_before) gt 0.01 * vbn_before) * window
let kick = vecmax(abs(v(vbn) - vbn_before) * window) * 1000
let settle = vecmax(time * outside) * 1e9 - 1
if settle < 0
  let settle = 0
end
echo "vbn_settle_ns = $&settle"
echo "vbn_kick_mv = $&kick"
.endc
.end
