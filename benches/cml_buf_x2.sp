* cml_buf_x2: swing, tail current, delay and toggle rate, fanout 2
* ----------------------------------------------------------------------------
* benches/cml_buf_x2.sp
* cml_buf_x2 behaviour figures for signoff
* ----------------------------------------------------------------------------
*
* signoff supplies the corner, vdd, vbe and the extracted cells. The L1
* drive and the output bounds follow a replica npn13G2 at 1 mA at the run's
* own temperature. The drive is a straight ramp of 8 ps, or a quarter period
* above 31.25 GHz. The buffer under test drives two inputs of further
* cml_buf_x2.

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vcc   VCC 0 {vdd}
iref  VCC VBN 50u
xbias VBN VCC 0 bias_mirror
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u
bvbe  VBE_REP 0 V = v(VCC) - v(rep)

* L1 output bounds. The corner's vbe holds only at the corner's own
* temperature, where the replica lies within a few mV of it, and there the
* tighter of the two serves. At an `at` point of another temperature the
* replica lies 0.1 V or more away, and it serves alone.
bown  OWN_TEMP     0 V = abs(v(VBE_REP) - {vbe}) < 0.03 ? 1 : 0
bzero HIGHEST_ZERO 0 V = v(VCC) - 0.13 - (v(OWN_TEMP) > 0.5 ? max(v(VBE_REP), {vbe}) : v(VBE_REP))
bone  LOWEST_ONE   0 V = v(VCC) - 0.02 - (v(OWN_TEMP) > 0.5 ? min(v(VBE_REP), {vbe}) : v(VBE_REP))

.param ftog  = 1e9
.param tedge = {min(8e-12, 0.25 / ftog)}
vsq   sq 0 pulse(0 1 0 {tedge} {tedge} {0.5 / ftog - tedge} {1 / ftog})
ba    A   0 V = v(VCC) - v(VBE_REP) - 0.20 + 0.25 * v(sq)
bb    A_N 0 V = v(VCC) - v(VBE_REP) + 0.05 - 0.25 * v(sq)

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

* The buffer under test returns to VEE through an ammeter.
vvee  VEE_DUT 0 0
xdut  A A_N Y  Y_N  VBN VCC VEE_DUT cml_buf_x2
xl1   Y Y_N Z1 Z1_N VBN VCC 0 cml_buf_x2
xl2   Y Y_N Z2 Z2_N VBN VCC 0 cml_buf_x2

* Bleed replicas: the rhigh of each bleed, held at its node's voltage
bby   by_p  0 V = v(Y)
vby   by_p  by_m  0
xby   by_m  0 0 rhigh w=0.5u l=3.5u
bbyn  byn_p 0 V = v(Y_N)
vbyn  byn_p byn_m 0
xbyn  byn_m 0 0 rhigh w=0.5u l=3.5u
btb   tb_p  0 V = v(xdut.tail)
vtb   tb_p  tb_m  0
xtb   tb_m  0 0 rhigh w=0.5u l=3.5u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control

* 1 GHz toggle, A high from 5.0 to 5.5 ns
tran 2p 6n

* swing of each output over the sixth period
meas tran y_max  max v(y)   from=5n to=6n
meas tran y_min  min v(y)   from=5n to=6n
meas tran yn_max max v(y_n) from=5n to=6n
meas tran yn_min min v(y_n) from=5n to=6n
let swing_y  = (y_max - y_min) * 1000
let swing_yn = (yn_max - yn_min) * 1000
echo "swing_mv = $&swing_y"
echo "swing_mv = $&swing_yn"

* settled levels 20 ps before the edges at 5.5 and 6.0 ns
meas tran y_high  find v(y)   at=5.48n
meas tran yn_low  find v(y_n) at=5.48n
meas tran y_low   find v(y)   at=5.98n
meas tran yn_high find v(y_n) at=5.98n
meas tran highest_zero find v(highest_zero) at=5.98n
meas tran lowest_one   find v(lowest_one)   at=5.98n
let margin_y_low   = (highest_zero - y_low) * 1000
let margin_yn_low  = (highest_zero - yn_low) * 1000
let margin_y_high  = (y_high - lowest_one) * 1000
let margin_yn_high = (yn_high - lowest_one) * 1000
echo "low_margin_mv = $&margin_y_low"
echo "low_margin_mv = $&margin_yn_low"
echo "high_margin_mv = $&margin_y_high"
echo "high_margin_mv = $&margin_yn_high"
let settled_y  = (y_high - y_low) * 1000
let settled_yn = (yn_high - yn_low) * 1000
echo "settled_swing_mv = $&settled_y"
echo "settled_swing_mv = $&settled_yn"

* tail current in both states, the three bleeds taken off
meas tran vee_high find i(vvee) at=5.48n
meas tran vee_low  find i(vvee) at=5.98n
meas tran bleed_high find i(vby) at=5.48n
meas tran bleed_low  find i(vby) at=5.98n
meas tran bleedn_high find i(vbyn) at=5.48n
meas tran bleedn_low  find i(vbyn) at=5.98n
meas tran tbleed_high find i(vtb) at=5.48n
meas tran tbleed_low  find i(vtb) at=5.98n
let tail_high = (vee_high - bleed_high - bleedn_high - tbleed_high) * 1000
let tail_low  = (vee_low - bleed_low - bleedn_low - tbleed_low) * 1000
let tail_bleed = tbleed_low * 1000
echo "tail_ma = $&tail_high"
echo "tail_ma = $&tail_low"
echo "tail_bleed_ma = $&tail_bleed"

* differential delay at the edges of 5.0 and 5.5 ns
let a_diff = v(a) - v(a_n)
let y_diff = v(y) - v(y_n)
meas tran d_rise trig a_diff val=0 rise=1 td=4.9n targ y_diff val=0 rise=1 td=4.9n
meas tran d_fall trig a_diff val=0 fall=1 td=4.9n targ y_diff val=0 fall=1 td=4.9n
let delay_rise = d_rise * 1e12
let delay_fall = d_fall * 1e12
echo "delay_ps = $&delay_rise"
echo "delay_ps = $&delay_fall"

* Toggle rate: a bisection in log frequency from 10 to 320 GHz in seven
* steps after a first run at 10 GHz. A rate passes when Y swings 80% of its
* 1 GHz swing over the last six of sixteen periods. Each tran starts a new
* plot, so the search state is kept in variables.
let needed = 0.8 * (y_max - y_min)
set needed = "$&needed"
set f_low  = 10e9
set f_high = 320e9
set f_try  = 10e9
set first  = 1
set passed = 0
repeat 8
  let period = 1 / $f_try
  let t_step = period / 100
  let t_stop = 16 * period
  let t_from = 10 * period
  set t_step = "$&t_step"
  set t_stop = "$&t_stop"
  set t_from = "$&t_from"
  alterparam ftog = $f_try
  reset
  tran $t_step $t_stop 0 $t_step
  meas tran t_max max v(y) from=$t_from to=$t_stop
  meas tran t_min min v(y) from=$t_from to=$t_stop
  let reached = t_max - t_min
  if $first = 1
    if reached >= $needed
      set passed = 1
    end
    set first = 0
  else
    if reached >= $needed
      set f_low = $f_try
    else
      set f_high = $f_try
    end
  end
  if $passed = 0
    break
  end
  let f_next = sqrt($f_low * $f_high)
  set f_try = "$&f_next"
end
let toggle = $passed * $f_low / 1e9
echo "toggle_ghz = $&toggle"
.endc
.end
