* cml_buf_x1_fanout.sp: forward Vbc of a buffer unloaded and at fanout 2
* ----------------------------------------------------------------------------
* benches/cml_buf_x1_fanout.sp
* cml_buf_x1 forward Vbc against its load, bias on
* ----------------------------------------------------------------------------
*
* Run by felane/study/stress_at.sh. Two chains share an ideal 1 GHz L1
* drive. In each a driver at fanout 1 feeds the buffer under test, which is
* unloaded in the first chain and drives two inputs in the second.

vcc   VCC 0 {vdd}
iref  VCC VBN 50u
xbias VBN VCC 0 bias_mirror
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u

vsq   sq 0 pulse(0 1 0 8p 8p 492p 1n)
bi    I   0 V = v(rep) - 0.20 + 0.25 * v(sq)
bin   I_N 0 V = v(rep) + 0.05 - 0.25 * v(sq)

* unloaded
xdrv0 I I_N A0 A0_N VBN VCC 0 cml_buf_x1
xdut0 A0 A0_N Y0 Y0_N VBN VCC 0 cml_buf_x1

* fanout 2
xdrv2 I I_N A2 A2_N VBN VCC 0 cml_buf_x1
xdut2 A2 A2_N Y2 Y2_N VBN VCC 0 cml_buf_x1
xl1   Y2 Y2_N Z1 Z1_N VBN VCC 0 cml_buf_x1
xl2   Y2 Y2_N Z2 Z2_N VBN VCC 0 cml_buf_x1

.control
tran 1p 4n 0 1p
*@ vbc_fwd vbc_unloaded_v xdut0
*@ vbc_fwd vbc_fanout2_v  xdut2
.endc
.end
