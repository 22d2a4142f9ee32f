* hbt_latch_late_reference.sp: device voltages with the reference 20 ns late
* ----------------------------------------------------------------------------
* benches/hbt_latch_late_reference.sp
* hbt_latch pair and clock buffer power-up, supply before reference
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py. VCC ramps up in 10 ns and the 50 uA
* reference reaches bias_mirror 20 ns later. A master hbt_latch takes L0
* data and the L1 clock from powered neighbours, and the latch under test
* takes its D from the master and its clock from a cml_buf_x1 on the same
* VBN. The inputs toggle throughout, at L1 levels from a replica npn13G2 on
* a steady supply, shifted down with the ramping one, and at L0 levels
* under the ramping supply.

vcc   VCC 0 {vdd}
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u

vramp VCC_R 0 pwl(0 0 10n {vdd})
iref  VCC_R VBN pwl(0 0 30n 0 30.1n 50u)
xbias VBN VCC_R 0 bias_mirror

* L1 clock at 1 GHz and L0 data at 0.5 GHz, 8 ps edges
vclk  clk 0 pulse(0 1 0 8p 8p 492p 1n)
vdat  dat 0 pulse(0 1 0.25n 8p 8p 992p 2n)
bck   C    0 V = max(v(VCC_R) - v(VCC) + v(rep) - 0.20 + 0.25 * v(clk), 0)
bckn  C_N  0 V = max(v(VCC_R) - v(VCC) + v(rep) + 0.05 - 0.25 * v(clk), 0)
bd    I    0 V = max(v(VCC_R) - 0.25 + 0.25 * v(dat), 0)
bdn   I_N  0 V = max(v(VCC_R) - 0.25 * v(dat), 0)

xck   C C_N CK CK_N VBN VCC_R 0 cml_buf_x1
xdrv  I I_N C_N C  D D_N VBN VCC_R 0 hbt_latch
xdut  D D_N CK CK_N Q Q_N VBN VCC_R 0 hbt_latch

.control

* Largest step 1 ps, as in the buffer decks
* KLU, which ran this deck in about 60% of the time of Sparse 1.3. It is
* no general choice: under KLU the cml_buf_x2 deck and the qcml_latch
* transients ran several times slower.
option klu
tran 1p 60n 0 1p
*@ mos     mos_off_v xdrv xdut xbias
*@ vce     vce_max_v xdrv xdut
*@ vbe_rev vbe_rev_v xdrv xdut
*@ vbc_fwd vbc_fwd_v xdrv xdut
.endc
.end
