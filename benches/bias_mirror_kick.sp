* bias_mirror_kick: VBN kick and device voltages under a toggling row of eight
* ----------------------------------------------------------------------------
* benches/bias_mirror_kick.sp
* One bias_mirror feeding a row of eight switching cml_buf_x1
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py after benches/bias_mirror.sp, which
* covers power-up, settling and the slice currents. This run covers the row
* switching together: it starts from the operating point, with the supply
* and the 50 uA reference on and every input held, and then toggles the
* whole row at 1 GHz for five periods. It also gives the highest voltages
* of bias_mirror's devices, as VBN rises to its settled value from below at
* power-up. The operating point needs gmin stepping, and source stepping at
* the fast corner at -40 C and 2.565 V, which ngspice falls back to by
* itself.
* Every step is 1 ps or less, as in every stress run. Each edge pulls VBN
* down within about 5 ps and lets it go again before the next edge, so a
* 2 ns step reads the kick low. VBN does not drift from edge to edge, and
* the edges of the first period pull hardest, so five periods suffice. KLU
* runs this deck about three times faster than the default solver, with
* the same figures to five digits. Alone it finds no operating point at the
* slow corner at 125 C, where Magic leaves nets tied only through 1e15 ohm,
* so every node gets 1e12 ohm to ground as well, which draws 3 pA a node.

vcc    VCC 0 {vdd}
iref   VCC VBN 50u
xbm    VBN VCC 0 bias_mirror
irep   rep 0 1m
xrep   VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u

* L1 drive from the replica, first edge at 20 ps
vsq    sq  0 pulse(0 1 20p 8p 8p 492p 1n)
ba     A   0 V = v(rep) + 0.05 - 0.25 * v(sq)
bb     A_N 0 V = v(rep) - 0.20 + 0.25 * v(sq)

* Row of eight cells
x0   A A_N Y0 Y0_N VBN VCC 0 cml_buf_x1
x1   A A_N Y1 Y1_N VBN VCC 0 cml_buf_x1
x2   A A_N Y2 Y2_N VBN VCC 0 cml_buf_x1
x3   A A_N Y3 Y3_N VBN VCC 0 cml_buf_x1
x4   A A_N Y4 Y4_N VBN VCC 0 cml_buf_x1
x5   A A_N Y5 Y5_N VBN VCC 0 cml_buf_x1
x6   A A_N Y6 Y6_N VBN VCC 0 cml_buf_x1
x7   A A_N Y7 Y7_N VBN VCC 0 cml_buf_x1

.control

* KLU, and 1e12 ohm from every node to ground, without which KLU found
* no operating point at the slow corner at 125 C
option noinit klu rshunt=1e12
tran 1p 5.02n 0 1p
*@ mos mos_max_v xbm

* largest excursion from the settled VBN while the row toggles
meas tran vbn_settled_v find v(vbn) at=10p
let window = time ge 20p
let kick = vecmax(abs(v(vbn) - vbn_settled_v) * window) / vbn_settled_v * 100
echo "vbn_kick_pct = $&kick"
.endc
.end
