* cml_buf_x2_stress.sp: device voltages in normal operation, 1 GHz, fanout 2
* ----------------------------------------------------------------------------
* benches/cml_buf_x2_stress.sp
* cml_buf_x2 terminal voltages with the bias on
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py, which includes signoff's header and
* the extracted cells and writes out each "*@ SEARCH FIGURE INSTANCE ..."
* line. The L1 drive follows a replica npn13G2 at 1 mA at the run's own
* temperature.

vcc   VCC 0 {vdd}
iref  VCC VBN 50u
xbias VBN VCC 0 bias_mirror
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u

* L1 drive, 8 ps edges at 1 GHz; phase = 1 starts with A high
.param phase = 0
vsq   sq 0 pulse({phase} {1 - phase} 0 8p 8p 492p 1n)
ba    A   0 V = v(rep) - 0.20 + 0.25 * v(sq)
bb    A_N 0 V = v(rep) + 0.05 - 0.25 * v(sq)

xdut  A A_N Y  Y_N  VBN VCC 0 cml_buf_x2
xl1   Y Y_N Z1 Z1_N VBN VCC 0 cml_buf_x2
xl2   Y Y_N Z2 Z2_N VBN VCC 0 cml_buf_x2

.control

* operating points in both input states
op
*@ vce vce_dc_v xdut xl1 xl2
alterparam phase = 1
reset
op
*@ vce vce_dc_v xdut xl1 xl2

* six periods of toggling
alterparam phase = 0
reset
tran 1p 6n 0 1p
*@ vce     vce_max_v xdut xl1 xl2
*@ vbe_rev vbe_rev_v xdut xl1 xl2
*@ vbc_fwd vbc_fwd_v xdut xl1 xl2
*@ mos     mos_max_v xdut xl1 xl2
.endc
.end
