* qcml_latch_stress.sp: device voltages in normal operation, 1 GHz clock, fanout 2
* ----------------------------------------------------------------------------
* benches/qcml_latch_stress.sp
* qcml_latch terminal voltages with the bias on
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py, which includes signoff's header and
* the extracted cells and writes out each "*@ SEARCH FIGURE INSTANCE ..."
* line. The L1 data and the L2 clock follow a replica npn13G2 at 1 mA at
* the run's own temperature. The latch under test drives the D inputs of
* two further qcml_latch on the opposite clock phase, as the slave of a
* flip-flop does.

vcc   VCC 0 {vdd}
iref  VCC VBN 50u
xbias VBN VCC 0 bias_mirror
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u
bvbe  VBE_REP 0 V = v(VCC) - v(rep)

* data = 1 starts D high
.param data = 0

* L2 clock, 8 ps edges at 1 GHz. xdut is open while clk is high, and the
* loads while lclk is high. lclk is the complement of clk from 0.5 ns on
* and high before, so every latch is open at the operating point.
* D moves 0.25 ns after each closing edge of xdut, so every hold phase
* sees D first equal to the stored value and then opposite to it, and Q
* changes at every opening edge.
vclk  clk  0 pulse(1 0 0.5n 8p 8p 492p 1n)
vlclk lclk 0 pulse(1 0 1n 8p 8p 492p 1n)
vdat  dat  0 pulse({data} {1 - data} 0.75n 8p 8p 992p 2n)
bck   CK   0 V = v(VCC) - 2 * v(VBE_REP) + 0.05 + 0.50 * v(clk)
bckn  CK_N 0 V = v(VCC) - 2 * v(VBE_REP) + 0.55 - 0.50 * v(clk)
blk   LK   0 V = v(VCC) - 2 * v(VBE_REP) + 0.05 + 0.50 * v(lclk)
blkn  LK_N 0 V = v(VCC) - 2 * v(VBE_REP) + 0.55 - 0.50 * v(lclk)
bd    D    0 V = v(VCC) - v(VBE_REP) - 0.20 + 0.25 * v(dat)
bdn   D_N  0 V = v(VCC) - v(VBE_REP) + 0.05 - 0.25 * v(dat)

* xl2 takes Q_N as its D, so the loads store opposite values.
xdut  D D_N CK CK_N Q Q_N   VBN VCC 0 qcml_latch
xl1   Q Q_N LK LK_N Z1 Z1_N VBN VCC 0 qcml_latch
xl2   Q_N Q LK LK_N Z2 Z2_N VBN VCC 0 qcml_latch

* From all nodes at 0 V the operating point ends in npn13G2 self-heating
* NaN, and at 2.835 V and -40 C gmin stepping then drove the replica's
* emitter to infinity, also with a nodeset on VBN and the replica as in
* hbt_latch's deck. A 1 Tohm shunt on every node, a few pA, bounds it.
.option rshunt=1e12

.control

* Operating points with every latch open, D low and high. A closed latch
* has two operating points and may stop balanced between them, and its
* held state mirrors the open one with the storage pair in place of the
* data pair. The transient below holds both values.
op
*@ vce vce_dc_v xdut xl1 xl2

alterparam data = 1
reset
op
*@ vce vce_dc_v xdut xl1 xl2

* six clock periods, from D low
alterparam data = 0
reset
tran 1p 6n 0 1p
*@ vce     vce_max_v xdut xl1 xl2
*@ vbe_rev vbe_rev_v xdut xl1 xl2
*@ vbc_fwd vbc_fwd_v xdut xl1 xl2
*@ mos     mos_max_v xdut xl1 xl2 xbias
.endc
.end
