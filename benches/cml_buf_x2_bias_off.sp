* cml_buf_x2_bias_off.sp: device voltages with VBN at 0 V and toggling inputs
* ----------------------------------------------------------------------------
* benches/cml_buf_x2_bias_off.sp
* cml_buf_x2 driven by an unbiased cml_buf_x2, bias off
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py. VCC is on and VBN is held at 0 V,
* so neither cell has tail current. The driver's inputs still toggle at
* 1 GHz with L1 levels from a replica npn13G2, as a powered-down lane sees
* its neighbours' signals, and each tail peak-detects its inputs.

vcc   VCC 0 {vdd}
vbn   VBN 0 0
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u

vsq   sq 0 pulse(0 1 0 8p 8p 492p 1n)
bi    I   0 V = v(rep) - 0.20 + 0.25 * v(sq)
bin   I_N 0 V = v(rep) + 0.05 - 0.25 * v(sq)

xdrv  I I_N A A_N VBN VCC 0 cml_buf_x2
xdut  A A_N Y Y_N VBN VCC 0 cml_buf_x2

.control
op
*@ vce vce_dc_v xdrv xdut

tran 1p 8n 0 1p
*@ mos     mos_off_v xdrv xdut
*@ vce     vce_max_v xdrv xdut
*@ vbe_rev vbe_rev_v xdrv xdut
*@ vbc_fwd vbc_fwd_v xdrv xdut
.endc
.end
