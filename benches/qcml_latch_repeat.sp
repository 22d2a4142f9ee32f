* qcml_latch: peak swing with repeating data
* ----------------------------------------------------------------------------
* benches/qcml_latch_repeat.sp
* qcml_latch peak swing when it opens with D equal to its stored Q
* ----------------------------------------------------------------------------
*
* signoff supplies the corner, vdd, vbe and the extracted cells. A
* cml_buf_x1, driven at L1, gives D and D_N of the latch under test, which
* drives D and D_N of two more qcml_latch on the opposite clock phase, the
* load of the qcml_latch bench. The L2 clock runs with 300 ps periods,
* high first, with 8 ps edges. The data 1, 1, 0, 0, 1 moves in the
* middle of each hold phase, so the latch opens in turn with D equal to its
* stored Q and with D opposite, each output high in both cases. The
* divide-by-two loop of the qcml_latch bench flips Q at every opening and
* never shows the first case.

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vcc   VCC 0 {vdd}
iref  VCC VBN 50u
xbias VBN VCC 0 bias_mirror
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u
bvbe  VBE_REP 0 V = v(VCC) - v(rep)

* L2 clock, high for the first half of each 300 ps period
vsq   sq 0 pulse(1 0 150p 8p 8p 142p 300p)
bck   CK   0 V = v(VCC) - 2 * v(VBE_REP) + 0.05 + 0.50 * v(sq)
bckn  CK_N 0 V = v(VCC) - 2 * v(VBE_REP) + 0.55 - 0.50 * v(sq)

* L1 data 1, 1, 0, 0, 1, each bit from the middle of one hold phase to
* the middle of the next, 8 ps edges
vbit  bit 0 pwl(0 1 525p 1 533p 0 1125p 0 1133p 1)
bd    A   0 V = v(VCC) - v(VBE_REP) - 0.20 + 0.25 * v(bit)
bdn   A_N 0 V = v(VCC) - v(VBE_REP) + 0.05 - 0.25 * v(bit)

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xdrv  A   A_N D   D_N VBN VCC 0 cml_buf_x1
xdut  D   D_N CK   CK_N Q Q_N VBN VCC 0 qcml_latch
xl1   Q   Q_N CK_N CK   Z1 Z1_N VBN VCC 0 qcml_latch
xl2   Q   Q_N CK_N CK   Z2 Z2_N VBN VCC 0 qcml_latch

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control

* Largest step 0.5 ps. The swing is read from the second opening edge at
* 0.3 ns to the end of the fifth period.
tran 0.5p 1.5n 0 0.5p
meas tran q_max  max v(q)   from=0.3n to=1.5n
meas tran q_min  min v(q)   from=0.3n to=1.5n
meas tran qn_max max v(q_n) from=0.3n to=1.5n
meas tran qn_min min v(q_n) from=0.3n to=1.5n
let swing_q  = (q_max - q_min) * 1000
let swing_qn = (qn_max - qn_min) * 1000
echo "swing_mv = $&swing_q"
echo "swing_mv = $&swing_qn"

* Q - Q_N 20 ps before each closing edge: the stored data 1, 1, 0, 0, 1
* as positive, positive, negative, negative, positive
let q_diff = v(q) - v(q_n)
meas tran stored1 find q_diff at=0.13n
meas tran stored2 find q_diff at=0.43n
meas tran stored3 find q_diff at=0.73n
meas tran stored4 find q_diff at=1.03n
meas tran stored5 find q_diff at=1.33n
let wrong = (stored1 le 0) + (stored2 le 0) + (stored3 ge 0) + (stored4 ge 0) + (stored5 le 0)
echo "stored_wrong = $&wrong"
.endc
.end
