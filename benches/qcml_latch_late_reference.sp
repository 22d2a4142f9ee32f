* qcml_latch_late_reference.sp: device voltages with the reference 20 ns late
* ----------------------------------------------------------------------------
* benches/qcml_latch_late_reference.sp
* qcml_latch power-up, supply before reference
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py. VCC ramps up in 10 ns and the 50 uA
* reference reaches bias_mirror 20 ns later. The latch under test takes L1
* data from a powered neighbour and is clocked at L2. The inputs toggle
* throughout, at levels from a replica npn13G2 on a steady supply, shifted
* down with the ramping one. D from an unbiased master is the case of the
* bias-off deck. With such a master here as well, the six runs of this
* deck took about 1,600 core-seconds on eight busy cores, more than CI
* holds beside the other benches.

vcc   VCC 0 {vdd}
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u
bvbe  VBE_REP 0 V = v(VCC) - v(rep)

vramp VCC_R 0 pwl(0 0 10n {vdd})
iref  VCC_R VBN pwl(0 0 30n 0 30.1n 50u)
xbias VBN VCC_R 0 bias_mirror

* L2 clock at 1 GHz and L1 data at 0.5 GHz, 8 ps edges
vclk  clk 0 pulse(0 1 0 8p 8p 492p 1n)
vdat  dat 0 pulse(0 1 0.25n 8p 8p 992p 2n)
bck   CK   0 V = max(v(VCC_R) - 2 * v(VBE_REP) + 0.05 + 0.50 * v(clk), 0)
bckn  CK_N 0 V = max(v(VCC_R) - 2 * v(VBE_REP) + 0.55 - 0.50 * v(clk), 0)
bd    I    0 V = max(v(VCC_R) - v(VBE_REP) - 0.20 + 0.25 * v(dat), 0)
bdn   I_N  0 V = max(v(VCC_R) - v(VBE_REP) + 0.05 - 0.25 * v(dat), 0)

xdut  I I_N CK CK_N Q Q_N VBN VCC_R 0 qcml_latch

.control

* Largest step 1 ps, as in the buffer decks
tran 1p 60n 0 1p
*@ mos     mos_off_v xdut xbias
*@ vce     vce_max_v xdut
*@ vbe_rev vbe_rev_v xdut
*@ vbc_fwd vbc_fwd_v xdut
.endc
.end
