* qcml_latch_bias_off.sp: device voltages with no bias reference and toggling inputs
* ----------------------------------------------------------------------------
* benches/qcml_latch_bias_off.sp
* qcml_latch pair, bias off
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py. VCC is on and bias_mirror has no
* reference, so VBN rests at 0 V and no latch has tail current. A master
* qcml_latch takes L1 data from a powered neighbour, and the latch under
* test takes its D from the master. Both are clocked at L2 from the row's
* clock spine, which a powered-down lane still sees. Each tail
* peak-detects its inputs through the clock switch that is on.

vcc   VCC 0 {vdd}
xbias VBN VCC 0 bias_mirror
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u
bvbe  VBE_REP 0 V = v(VCC) - v(rep)

* L2 clock at 1 GHz and L1 data at 0.5 GHz, 8 ps edges
vclk  clk 0 pulse(0 1 0 8p 8p 492p 1n)
vdat  dat 0 pulse(0 1 0.25n 8p 8p 992p 2n)
bck   CK   0 V = v(VCC) - 2 * v(VBE_REP) + 0.05 + 0.50 * v(clk)
bckn  CK_N 0 V = v(VCC) - 2 * v(VBE_REP) + 0.55 - 0.50 * v(clk)
bd    I    0 V = v(VCC) - v(VBE_REP) - 0.20 + 0.25 * v(dat)
bdn   I_N  0 V = v(VCC) - v(VBE_REP) + 0.05 - 0.25 * v(dat)

xdrv  I I_N CK_N CK D D_N VBN VCC 0 qcml_latch
xdut  D D_N CK CK_N Q Q_N VBN VCC 0 qcml_latch

* VBN starts at 0 V, where it rests with no reference.
.nodeset v(VBN)=0

.control
op
*@ vce vce_dc_v xdrv xdut

tran 1p 8n 0 1p
*@ mos     mos_off_v xdrv xdut xbias
*@ vce     vce_max_v xdrv xdut
*@ vbe_rev vbe_rev_v xdrv xdut
*@ vbc_fwd vbc_fwd_v xdrv xdut
.endc
.end
