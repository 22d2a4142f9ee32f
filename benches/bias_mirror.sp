* bias_mirror: slice current, compliance and VBN power-up under a row of eight
* ----------------------------------------------------------------------------
* benches/bias_mirror.sp
* One bias_mirror feeding a row of eight cml_buf_x1
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py. The 50 uA reference flows from VCC
* into the extracted bias_mirror, whose VBN feeds a row of eight extracted
* cml_buf_x1 driven by one input pair. A single transient from zero runs
* two phases:
*   0 to 160 ns    VCC and the reference ramp up together in 10 ns
*   160 to 960 ns  the drain of every slice moves 1.0, 0.25, 1.25, 1.0 V
* A sits one replica Vbe above v(drain) and A_N 0.3 V below A, so each
* tail runs through one side, as in operation, and the tail node, the
* drain of the four slices, follows v(drain). The slice current of a cell
* is the current out of its VEE, less rhigh replicas of its three bleeds
* held at their nodes, over four. It is read where the tail node crosses
* 0.3, 0.6 and 1.2 V, falling and rising, and the two are averaged, which
* cancels the charge that the 2.5 mV/ns drain ramp draws through the
* slices' gates, about 2 mV on VBN.
* A transient from zero is used because the operating point of this row
* needed source stepping at -40 C, on every point of a DC sweep. Its 2 ns
* step is too coarse for device voltages and edges, so the row's switching
* and the highest voltages of bias_mirror come from
* benches/bias_mirror_kick.sp, at a 1 ps step.

vcc    VCC 0 {vdd}
vramp  VCC_R 0 pwl(0 0 10n {vdd})
iref   VCC_R VBN pwl(0 0 10n 50u)
xbm    VBN VCC_R 0 bias_mirror
irep   rep 0 1m
xrep   VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u

* Slice drain target and the inputs that hold the tail node on it
vdrain drain 0 pwl(0 1.0 160n 1.0 460n 0.25 860n 1.25 960n 1.0)
ba     A     0 V = max(v(VCC_R) - v(rep) + v(drain), 0)
bb     A_N   0 V = max(v(A) - 0.3, 0)

* Row of eight cells, each on its own VEE ammeter
x0   A A_N Y0 Y0_N VBN VCC_R E0 cml_buf_x1
ve0  E0 0 0
x1   A A_N Y1 Y1_N VBN VCC_R E1 cml_buf_x1
ve1  E1 0 0
x2   A A_N Y2 Y2_N VBN VCC_R E2 cml_buf_x1
ve2  E2 0 0
x3   A A_N Y3 Y3_N VBN VCC_R E3 cml_buf_x1
ve3  E3 0 0
x4   A A_N Y4 Y4_N VBN VCC_R E4 cml_buf_x1
ve4  E4 0 0
x5   A A_N Y5 Y5_N VBN VCC_R E5 cml_buf_x1
ve5  E5 0 0
x6   A A_N Y6 Y6_N VBN VCC_R E6 cml_buf_x1
ve6  E6 0 0
x7   A A_N Y7 Y7_N VBN VCC_R E7 cml_buf_x1
ve7  E7 0 0

* Bleed replicas: the rhigh of each bleed, held at its node's voltage
by0  yp0 0 V = v(Y0)
vy0  yp0 ym0 0
xy0  ym0 0 0 rhigh w=0.5u l=5u
byn0  ynp0 0 V = v(Y0_N)
vyn0  ynp0 ynm0 0
xyn0  ynm0 0 0 rhigh w=0.5u l=5u
bt0  tp0 0 V = v(x0.tail)
vt0  tp0 tm0 0
xt0  tm0 0 0 rhigh w=0.5u l=5u
by1  yp1 0 V = v(Y1)
vy1  yp1 ym1 0
xy1  ym1 0 0 rhigh w=0.5u l=5u
byn1  ynp1 0 V = v(Y1_N)
vyn1  ynp1 ynm1 0
xyn1  ynm1 0 0 rhigh w=0.5u l=5u
bt1  tp1 0 V = v(x1.tail)
vt1  tp1 tm1 0
xt1  tm1 0 0 rhigh w=0.5u l=5u
by2  yp2 0 V = v(Y2)
vy2  yp2 ym2 0
xy2  ym2 0 0 rhigh w=0.5u l=5u
byn2  ynp2 0 V = v(Y2_N)
vyn2  ynp2 ynm2 0
xyn2  ynm2 0 0 rhigh w=0.5u l=5u
bt2  tp2 0 V = v(x2.tail)
vt2  tp2 tm2 0
xt2  tm2 0 0 rhigh w=0.5u l=5u
by3  yp3 0 V = v(Y3)
vy3  yp3 ym3 0
xy3  ym3 0 0 rhigh w=0.5u l=5u
byn3  ynp3 0 V = v(Y3_N)
vyn3  ynp3 ynm3 0
xyn3  ynm3 0 0 rhigh w=0.5u l=5u
bt3  tp3 0 V = v(x3.tail)
vt3  tp3 tm3 0
xt3  tm3 0 0 rhigh w=0.5u l=5u
by4  yp4 0 V = v(Y4)
vy4  yp4 ym4 0
xy4  ym4 0 0 rhigh w=0.5u l=5u
byn4  ynp4 0 V = v(Y4_N)
vyn4  ynp4 ynm4 0
xyn4  ynm4 0 0 rhigh w=0.5u l=5u
bt4  tp4 0 V = v(x4.tail)
vt4  tp4 tm4 0
xt4  tm4 0 0 rhigh w=0.5u l=5u
by5  yp5 0 V = v(Y5)
vy5  yp5 ym5 0
xy5  ym5 0 0 rhigh w=0.5u l=5u
byn5  ynp5 0 V = v(Y5_N)
vyn5  ynp5 ynm5 0
xyn5  ynm5 0 0 rhigh w=0.5u l=5u
bt5  tp5 0 V = v(x5.tail)
vt5  tp5 tm5 0
xt5  tm5 0 0 rhigh w=0.5u l=5u
by6  yp6 0 V = v(Y6)
vy6  yp6 ym6 0
xy6  ym6 0 0 rhigh w=0.5u l=5u
byn6  ynp6 0 V = v(Y6_N)
vyn6  ynp6 ynm6 0
xyn6  ynm6 0 0 rhigh w=0.5u l=5u
bt6  tp6 0 V = v(x6.tail)
vt6  tp6 tm6 0
xt6  tm6 0 0 rhigh w=0.5u l=5u
by7  yp7 0 V = v(Y7)
vy7  yp7 ym7 0
xy7  ym7 0 0 rhigh w=0.5u l=5u
byn7  ynp7 0 V = v(Y7_N)
vyn7  ynp7 ynm7 0
xyn7  ynm7 0 0 rhigh w=0.5u l=5u
bt7  tp7 0 V = v(x7.tail)
vt7  tp7 tm7 0
xt7  tm7 0 0 rhigh w=0.5u l=5u

.control
tran 2n 960n 0 2n uic

* power-up: last time VBN enters the band 1% about its value at 150 to
* 160 ns, interpolated between time points. From 160 ns on, band reads
* inside, so that the drain ramps are not counted. The final value is read
* this late because VBN still lies 0.3% under it at 55 to 60 ns at the
* slow corner, which would read the settling about 3 ns early.
meas tran vbn_final avg v(vbn) from=150n to=160n
let band = (abs(v(vbn) - vbn_final) - 0.01 * vbn_final) * (time lt 160n) - (time ge 160n)
meas tran powered when band=0 fall=last
let settle = powered * 1e9
echo "vbn_settle_ns = $&settle"
echo "vbn_final_v = $&vbn_final"

* slice current at 0.3, 0.6 and 1.2 V, falling and rising, averaged
let high = 0
let low = 1e9
let total = 0
foreach k 0 1 2 3 4 5 6 7
  let slice = (i(ve$k) - i(vy$k) - i(vyn$k) - i(vt$k)) / 4 * 1e6
  meas tran f03 find slice when v(tp$k)=0.3 fall=1 td=160n
  meas tran r03 find slice when v(tp$k)=0.3 rise=1 td=160n
  meas tran f06 find slice when v(tp$k)=0.6 fall=1 td=160n
  meas tran r06 find slice when v(tp$k)=0.6 rise=1 td=160n
  meas tran f12 find slice when v(tp$k)=1.2 fall=1 td=160n
  meas tran r12 find slice when v(tp$k)=1.2 rise=1 td=160n
  let at03 = (f03 + r03) / 2
  let at06 = (f06 + r06) / 2
  let at12 = (f12 + r12) / 2
  echo "slice_ua = $&at06"
  let total = total + at06
  if at12 > high
    let high = at12
  end
  if at03 < low
    let low = at03
  end
end

* greatest less least over the row and both ends, over the mean at 0.6 V
let mean = total / 8
let spread = (high - low) / mean * 100
echo "slice_mean_ua = $&mean"
echo "slice_high_ua = $&high"
echo "slice_low_ua = $&low"
echo "slice_spread_pct = $&spread"
.endc
.end
