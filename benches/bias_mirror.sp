* bias_mirror: slice current and drain compliance over a row of eight cells
* ----------------------------------------------------------------------------
* benches/bias_mirror.sp
* Tail slices of a row fed by one bias_mirror
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py. The 50 uA reference flows from VCC
* into the extracted bias_mirror, whose VBN feeds a row of eight extracted
* cml_buf_x1. Each cell's A sits one replica Vbe above v(drain) and its A_N
* 0.3 V lower, so the whole tail runs through one side, as in operation,
* and its tail node, the drain of its four slices, follows v(drain). Two
* sweeps from the cells' usual level take the drain up and down, and each
* figure is read where a cell's tail node crosses 0.3, 0.6 or 1.2 V. The
* slice current of a cell is the current out of its VEE, less rhigh
* replicas of its three bleeds held at their nodes, over four. With both
* inputs on one node the operating point failed every stepping method.

vcc    VCC 0 {vdd}
iref   VCC VBN 50u
xbm    VBN VCC 0 bias_mirror
irep   rep 0 1m
xrep   VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u
vdrain drain 0 1.0

* Row of eight cells, each on its own VEE ammeter
b0   A0  0 V = v(drain) + v(VCC) - v(rep)
bn0  A0_N 0 V = v(A0) - 0.3
x0   A0 A0_N Y0 Y0_N VBN VCC E0 cml_buf_x1
ve0  E0 0 0
b1   A1  0 V = v(drain) + v(VCC) - v(rep)
bn1  A1_N 0 V = v(A1) - 0.3
x1   A1 A1_N Y1 Y1_N VBN VCC E1 cml_buf_x1
ve1  E1 0 0
b2   A2  0 V = v(drain) + v(VCC) - v(rep)
bn2  A2_N 0 V = v(A2) - 0.3
x2   A2 A2_N Y2 Y2_N VBN VCC E2 cml_buf_x1
ve2  E2 0 0
b3   A3  0 V = v(drain) + v(VCC) - v(rep)
bn3  A3_N 0 V = v(A3) - 0.3
x3   A3 A3_N Y3 Y3_N VBN VCC E3 cml_buf_x1
ve3  E3 0 0
b4   A4  0 V = v(drain) + v(VCC) - v(rep)
bn4  A4_N 0 V = v(A4) - 0.3
x4   A4 A4_N Y4 Y4_N VBN VCC E4 cml_buf_x1
ve4  E4 0 0
b5   A5  0 V = v(drain) + v(VCC) - v(rep)
bn5  A5_N 0 V = v(A5) - 0.3
x5   A5 A5_N Y5 Y5_N VBN VCC E5 cml_buf_x1
ve5  E5 0 0
b6   A6  0 V = v(drain) + v(VCC) - v(rep)
bn6  A6_N 0 V = v(A6) - 0.3
x6   A6 A6_N Y6 Y6_N VBN VCC E6 cml_buf_x1
ve6  E6 0 0
b7   A7  0 V = v(drain) + v(VCC) - v(rep)
bn7  A7_N 0 V = v(A7) - 0.3
x7   A7 A7_N Y7 Y7_N VBN VCC E7 cml_buf_x1
ve7  E7 0 0

* Bleed replicas: the rhigh of each bleed, held at its node's voltage
by0  yp0 0 V = v(Y0)
vy0  yp0 ym0 0
xy0  ym0 0 0 rhigh w=0.5u l=7u
byn0  ynp0 0 V = v(Y0_N)
vyn0  ynp0 ynm0 0
xyn0  ynm0 0 0 rhigh w=0.5u l=7u
bt0  tp0 0 V = v(x0.tail)
vt0  tp0 tm0 0
xt0  tm0 0 0 rhigh w=0.5u l=7u
by1  yp1 0 V = v(Y1)
vy1  yp1 ym1 0
xy1  ym1 0 0 rhigh w=0.5u l=7u
byn1  ynp1 0 V = v(Y1_N)
vyn1  ynp1 ynm1 0
xyn1  ynm1 0 0 rhigh w=0.5u l=7u
bt1  tp1 0 V = v(x1.tail)
vt1  tp1 tm1 0
xt1  tm1 0 0 rhigh w=0.5u l=7u
by2  yp2 0 V = v(Y2)
vy2  yp2 ym2 0
xy2  ym2 0 0 rhigh w=0.5u l=7u
byn2  ynp2 0 V = v(Y2_N)
vyn2  ynp2 ynm2 0
xyn2  ynm2 0 0 rhigh w=0.5u l=7u
bt2  tp2 0 V = v(x2.tail)
vt2  tp2 tm2 0
xt2  tm2 0 0 rhigh w=0.5u l=7u
by3  yp3 0 V = v(Y3)
vy3  yp3 ym3 0
xy3  ym3 0 0 rhigh w=0.5u l=7u
byn3  ynp3 0 V = v(Y3_N)
vyn3  ynp3 ynm3 0
xyn3  ynm3 0 0 rhigh w=0.5u l=7u
bt3  tp3 0 V = v(x3.tail)
vt3  tp3 tm3 0
xt3  tm3 0 0 rhigh w=0.5u l=7u
by4  yp4 0 V = v(Y4)
vy4  yp4 ym4 0
xy4  ym4 0 0 rhigh w=0.5u l=7u
byn4  ynp4 0 V = v(Y4_N)
vyn4  ynp4 ynm4 0
xyn4  ynm4 0 0 rhigh w=0.5u l=7u
bt4  tp4 0 V = v(x4.tail)
vt4  tp4 tm4 0
xt4  tm4 0 0 rhigh w=0.5u l=7u
by5  yp5 0 V = v(Y5)
vy5  yp5 ym5 0
xy5  ym5 0 0 rhigh w=0.5u l=7u
byn5  ynp5 0 V = v(Y5_N)
vyn5  ynp5 ynm5 0
xyn5  ynm5 0 0 rhigh w=0.5u l=7u
bt5  tp5 0 V = v(x5.tail)
vt5  tp5 tm5 0
xt5  tm5 0 0 rhigh w=0.5u l=7u
by6  yp6 0 V = v(Y6)
vy6  yp6 ym6 0
xy6  ym6 0 0 rhigh w=0.5u l=7u
byn6  ynp6 0 V = v(Y6_N)
vyn6  ynp6 ynm6 0
xyn6  ynm6 0 0 rhigh w=0.5u l=7u
bt6  tp6 0 V = v(x6.tail)
vt6  tp6 tm6 0
xt6  tm6 0 0 rhigh w=0.5u l=7u
by7  yp7 0 V = v(Y7)
vy7  yp7 ym7 0
xy7  ym7 0 0 rhigh w=0.5u l=7u
byn7  ynp7 0 V = v(Y7_N)
vyn7  ynp7 ynm7 0
xyn7  ynm7 0 0 rhigh w=0.5u l=7u
bt7  tp7 0 V = v(x7.tail)
vt7  tp7 tm7 0
xt7  tm7 0 0 rhigh w=0.5u l=7u

.control

* drains up from the usual level to 1.35 V
dc vdrain 1.0 1.35 0.05
*@ mos mos_max_v xbm
let high = 0
foreach k 0 1 2 3 4 5 6 7
  let slice = (i(ve$k) - i(vy$k) - i(vyn$k) - i(vt$k)) / 4 * 1e6
  meas dc at12 find slice when v(tp$k)=1.2
  if at12 > high
    let high = at12
  end
end
set high_ua = "$&high"

* and down to 0.2 V
dc vdrain 1.0 0.2 -0.05
*@ mos mos_max_v xbm
let low = 1e9
let total = 0
foreach k 0 1 2 3 4 5 6 7
  let slice = (i(ve$k) - i(vy$k) - i(vyn$k) - i(vt$k)) / 4 * 1e6
  meas dc at06 find slice when v(tp$k)=0.6
  meas dc at03 find slice when v(tp$k)=0.3
  echo "slice_ua = $&at06"
  let total = total + at06
  if at03 < low
    let low = at03
  end
end

* greatest less least over the row and both ends, over the mean at 0.6 V
let mean = total / 8
let high = $high_ua
let spread = (high - low) / mean * 100
echo "slice_mean_ua = $&mean"
echo "slice_high_ua = $&high"
echo "slice_low_ua = $&low"
echo "slice_spread_pct = $&spread"
.endc
.end
