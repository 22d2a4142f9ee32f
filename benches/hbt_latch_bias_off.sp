* hbt_latch_bias_off.sp: device voltages with no bias reference and toggling inputs
* ----------------------------------------------------------------------------
* benches/hbt_latch_bias_off.sp
* hbt_latch pair and clock buffer, bias off
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py. VCC is on and bias_mirror has no
* reference, so VBN rests at 0 V and no cell has tail current. A master
* hbt_latch takes L0 data and the L1 clock from powered neighbours, and
* the latch under test takes its D from the master and its clock from an
* unbiased cml_buf_x1, as in a powered-down lane. Each tail peak-detects
* its clock inputs.

vcc   VCC 0 {vdd}
xbias VBN VCC 0 bias_mirror
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u

* L1 clock at 1 GHz and L0 data at 0.5 GHz, 8 ps edges
vclk  clk 0 pulse(0 1 0 8p 8p 492p 1n)
vdat  dat 0 pulse(0 1 0.25n 8p 8p 992p 2n)
bck   C    0 V = v(rep) - 0.20 + 0.25 * v(clk)
bckn  C_N  0 V = v(rep) + 0.05 - 0.25 * v(clk)
bd    I    0 V = v(VCC) - 0.25 + 0.25 * v(dat)
bdn   I_N  0 V = v(VCC) - 0.25 * v(dat)

xck   C C_N CK CK_N VBN VCC 0 cml_buf_x1
xdrv  I I_N C_N C  D D_N VBN VCC 0 hbt_latch
xdut  D D_N CK CK_N Q Q_N VBN VCC 0 hbt_latch

* VBN starts at 0 V, where it rests with no reference. From the 0.85 V
* of the biased decks the operating point is the same, but at fast and
* -40 C it is reached only through gmin stepping.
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
