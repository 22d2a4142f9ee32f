* qcml_latch: swing, tail current, CK to Q delay and divide-by-two toggle rate
* ----------------------------------------------------------------------------
* benches/qcml_latch.sp
* qcml_latch behaviour figures for signoff
* ----------------------------------------------------------------------------
*
* signoff supplies the corner, vdd, vbe and the extracted cells. The L1
* output bounds and the L2 clock follow a replica npn13G2 at 1 mA at the
* run's own temperature. Two qcml_latch form a divide-by-two loop, the
* latch under test as slave with its Q_N back to the master's D. A third
* latch on the master's phase also takes Q and Q_N, so the latch under test
* drives two D inputs on the opposite phase. Its own D comes from the
* master, which closes at the edge that opens it, so its CK to Q delay
* includes the master's closing step on D.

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

* L2 clock, high from tstart, edges of 8 ps or a quarter period. A 0.5 mA
* kick out of Q before tstart takes the loop out of a balanced operating
* point.
.param ftog   = 1e9
.param tstart = 20p
.param tedge  = {min(8e-12, 0.25 / ftog)}
.csparam t_start = {tstart}
vsq   sq 0 pulse(0 1 {tstart} {tedge} {tedge} {0.5 / ftog - tedge} {1 / ftog})
bck   CK   0 V = v(VCC) - 2 * v(VBE_REP) + 0.05 + 0.50 * v(sq)
bckn  CK_N 0 V = v(VCC) - 2 * v(VBE_REP) + 0.55 - 0.50 * v(sq)
ikick Q 0 pulse(0 0.5m 0 2p 2p 6p 1)

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

* The latch under test returns to VEE through an ammeter.
vvee  VEE_DUT 0 0
xdut  M   M_N CK   CK_N Q Q_N VBN VCC VEE_DUT qcml_latch
xmas  Q_N Q   CK_N CK   M M_N VBN VCC 0 qcml_latch
xl1   Q   Q_N CK_N CK   Z Z_N VBN VCC 0 qcml_latch

* Bleed replicas: the rhigh of each bleed, held at its node's voltage
bbq   bq_p  0 V = v(Q)
vbq   bq_p  bq_m  0
xbq   bq_m  0 0 rhigh w=0.5u l=2.5u
bbqn  bqn_p 0 V = v(Q_N)
vbqn  bqn_p bqn_m 0
xbqn  bqn_m 0 0 rhigh w=0.5u l=2.5u
btb   tb_p  0 V = v(xdut.tail)
vtb   tb_p  tb_m  0
xtb   tb_m  0 0 rhigh w=0.5u l=5u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control

* 1 GHz clock. The latch under test opens at tstart + k ns, and Q changes
* once each period, so 1.02 to 3.02 ns holds one rise and one fall.
tran 2p 3.05n

* swing of each output
meas tran q_max  max v(q)   from=1.02n to=3.02n
meas tran q_min  min v(q)   from=1.02n to=3.02n
meas tran qn_max max v(q_n) from=1.02n to=3.02n
meas tran qn_min min v(q_n) from=1.02n to=3.02n
let swing_q  = (q_max - q_min) * 1000
let swing_qn = (qn_max - qn_min) * 1000
echo "swing_mv = $&swing_q"
echo "swing_mv = $&swing_qn"

* settled levels 20 ps before each closing (open phase) and opening (hold
* phase) edge, the two periods taken as high and low whichever comes first
meas tran q_open1  find v(q)   at=1.50n
meas tran q_hold1  find v(q)   at=2.00n
meas tran q_open2  find v(q)   at=2.50n
meas tran q_hold2  find v(q)   at=3.00n
meas tran qn_open1 find v(q_n) at=1.50n
meas tran qn_hold1 find v(q_n) at=2.00n
meas tran qn_open2 find v(q_n) at=2.50n
meas tran qn_hold2 find v(q_n) at=3.00n
meas tran highest_zero find v(highest_zero) at=3.00n
meas tran lowest_one   find v(lowest_one)   at=3.00n
let q_high_open  = max(q_open1, q_open2)
let q_low_open   = min(q_open1, q_open2)
let q_high_hold  = max(q_hold1, q_hold2)
let q_low_hold   = min(q_hold1, q_hold2)
let qn_high_open = max(qn_open1, qn_open2)
let qn_low_open  = min(qn_open1, qn_open2)
let qn_high_hold = max(qn_hold1, qn_hold2)
let qn_low_hold  = min(qn_hold1, qn_hold2)
let low_q_open   = (highest_zero - q_low_open) * 1000
let low_q_hold   = (highest_zero - q_low_hold) * 1000
let low_qn_open  = (highest_zero - qn_low_open) * 1000
let low_qn_hold  = (highest_zero - qn_low_hold) * 1000
let high_q_open  = (q_high_open - lowest_one) * 1000
let high_q_hold  = (q_high_hold - lowest_one) * 1000
let high_qn_open = (qn_high_open - lowest_one) * 1000
let high_qn_hold = (qn_high_hold - lowest_one) * 1000
echo "low_margin_mv = $&low_q_open"
echo "low_margin_mv = $&low_q_hold"
echo "low_margin_mv = $&low_qn_open"
echo "low_margin_mv = $&low_qn_hold"
echo "high_margin_mv = $&high_q_open"
echo "high_margin_mv = $&high_q_hold"
echo "high_margin_mv = $&high_qn_open"
echo "high_margin_mv = $&high_qn_hold"
let settled_q_open  = (q_high_open - q_low_open) * 1000
let settled_q_hold  = (q_high_hold - q_low_hold) * 1000
let settled_qn_open = (qn_high_open - qn_low_open) * 1000
let settled_qn_hold = (qn_high_hold - qn_low_hold) * 1000
echo "settled_swing_mv = $&settled_q_open"
echo "settled_swing_mv = $&settled_q_hold"
echo "settled_swing_mv = $&settled_qn_open"
echo "settled_swing_mv = $&settled_qn_hold"

* tail current with the latch open and holding, the three bleeds taken off
meas tran vee_open     find i(vvee) at=1.50n
meas tran vee_hold     find i(vvee) at=2.00n
meas tran bleed_open   find i(vbq)  at=1.50n
meas tran bleed_hold   find i(vbq)  at=2.00n
meas tran bleedn_open  find i(vbqn) at=1.50n
meas tran bleedn_hold  find i(vbqn) at=2.00n
meas tran tbleed_open  find i(vtb)  at=1.50n
meas tran tbleed_hold  find i(vtb)  at=2.00n
let tail_open = (vee_open - bleed_open - bleedn_open - tbleed_open) * 1000
let tail_hold = (vee_hold - bleed_hold - bleedn_hold - tbleed_hold) * 1000
echo "tail_ma = $&tail_open"
echo "tail_ma = $&tail_hold"

* CK to Q at the opening edges of 1.02 and 2.02 ns, Q rising at one and
* falling at the other
let ck_diff = v(ck) - v(ck_n)
let q_diff  = v(q) - v(q_n)
meas tran d_first  trig ck_diff val=0 rise=1 td=1.00n targ q_diff val=0 cross=1 td=1.02n
meas tran d_second trig ck_diff val=0 rise=1 td=2.00n targ q_diff val=0 cross=1 td=2.02n
let delay_first  = d_first * 1e12
let delay_second = d_second * 1e12
echo "delay_ps = $&delay_first"
echo "delay_ps = $&delay_second"

* Divide-by-two toggle rate over a fixed list of clock frequencies, each
* run for 16 periods from the operating point. The loop divides at a
* frequency when, over the last 8 periods counted from an opening edge,
* Q - Q_N crosses zero exactly 8 times and its magnitude reaches half the
* settled swing of Q in every period. Counting crossings of that level
* instead of zero would count the dip after each closing edge as a further
* edge. A stuck loop, one that swings too little and a run that stops
* short all fail. toggle_ghz is the highest frequency below the first that
* fails, and 0 when the loop fails at 1 GHz or at the lowest. When no
* frequency fails, the top of the list is printed with a note in the log,
* and the figure is a floor. The list is finer from 50 to 100 GHz, where
* the goals of the slow and typical corners lie.
let needed = 0.5 * (q_high_open - q_low_open)
set needed = "$&needed"
echo "toggle check: each period must reach $needed V"
set toggle = 0
set failed = 0

* the 1 GHz run itself, over its last two periods
let last      = length(q_diff) - 1
let before    = last - 1
let positive  = q_diff gt 0
let later     = (time[1,$&last] ge 1.02e-9) * (time[1,$&last] lt 3.02e-9)
let crossings = mean(abs(positive[1,$&last] - positive[0,$&before]) * later) * last
let peak_one  = vecmax(abs(q_diff) * (time ge 1.02e-9) * (time lt 2.02e-9))
let peak_two  = vecmax(abs(q_diff) * (time ge 2.02e-9) * (time lt 3.02e-9))
let least     = min(peak_one, peak_two)
echo "toggle check at 1 GHz: $&crossings crossings, least peak $&least V"
if abs(crossings - 2) > 0.5 or least < $needed
  set failed = 1
end

set f_list = ( 10e9 20e9 30e9 40e9 50e9 55e9 60e9 65e9 70e9 75e9 80e9 85e9 90e9 95e9 100e9 110e9 120e9 )
foreach f_try $f_list
  if $failed = 0
    let period = 1 / $f_try
    let t_step = period / 40
    let t_stop = t_start + 16 * period
    set t_step = "$&t_step"
    set t_stop = "$&t_stop"
    alterparam ftog = $f_try
    reset
    tran $t_step $t_stop 0 $t_step
    let period    = 1 / $f_try
    let t_from    = t_start + 8 * period
    let q_diff    = v(q) - v(q_n)
    let last      = length(q_diff) - 1
    let before    = last - 1
    let positive  = q_diff gt 0
    let later     = time[1,$&last] ge t_from
    let crossings = mean(abs(positive[1,$&last] - positive[0,$&before]) * later) * last
    let least     = 1
    let start     = t_from
    repeat 8
      let peak = vecmax(abs(q_diff) * (time ge start) * (time lt start + period))
      if peak < least
        let least = peak
      end
      let start = start + period
    end
    let ended = time[$&last] ge $t_stop * 0.999999
    echo "toggle check at $f_try Hz: $&crossings crossings, least peak $&least V"
    if abs(crossings - 8) < 0.5 and least >= $needed and ended > 0.5
      let toggle_now = $f_try / 1e9
      set toggle = "$&toggle_now"
    else
      set failed = 1
    end
  end
end
if $failed = 0
  echo "toggle check: every frequency of the list divides, so $toggle GHz is a floor"
end
echo "toggle_ghz = $toggle"
.endc
.end
