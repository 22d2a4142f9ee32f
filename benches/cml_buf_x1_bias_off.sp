* cml_buf_x1_bias_off.sp: slice voltages with the bias off and the reference late
* ----------------------------------------------------------------------------
* benches/cml_buf_x1_bias_off.sp
* cml_buf_x1 tail slices with no tail current
* ----------------------------------------------------------------------------
*
* Two circuits, each a cml_buf_x1 driven by an unbiased cml_buf_x1. In the
* first VCC is on and VBN is held at 0 V. In the second VCC ramps up in
* 10 ns and the 50 uA reference reaches the stand-in bias 20 ns later. The
* drivers' inputs take L1 from a replica npn13G2 at 1 mA on the steady
* supply. mos_off_v is the highest voltage between any two terminals of any
* sg13_lv_nmos in the four cells over the whole run; the first circuit sits
* at its operating point throughout. Four extracted cells need gmin 1e-10
* (design review row F5).

.include header.sp
.options gmin=1e-10

* replica Vbe on the steady supply
vcc   VCC 0 {vcc}
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u

* bias off
vbn    VBN 0 0
bi     I   0 V = v(rep) + 0.05
bin    I_N 0 V = v(rep) - 0.20
xdrv   I I_N A A_N VBN VCC 0 cml_buf_x1
xdut   A A_N Y Y_N VBN VCC 0 cml_buf_x1

* supply ramp, reference 20 ns after it
vlate  VCC_L 0 pwl(0 0 10n {vcc})
iref   VCC_L VBN_L pwl(0 0 30n 0 30.1n 50u)
xbias  VBN_L 0 bias_stand_in_core
bil    IL   0 V = max(v(VCC_L) - v(VCC) + v(rep) + 0.05, 0)
binl   IL_N 0 V = max(v(VCC_L) - v(VCC) + v(rep) - 0.20, 0)
xdrvl  IL IL_N AL AL_N VBN_L VCC_L 0 cml_buf_x1
xdutl  AL AL_N YL YL_N VBN_L VCC_L 0 cml_buf_x1

.control
tran 20p 60n
meas tran tail_static_v find v(xdut.tail) at=1n
meas tran tail_late_v   max  v(xdutl.tail) from=0 to=60n
meas tran vbn_late_v    find v(vbn_l) at=59n
*@ mos_max mos_off_static_v xdrv xdut
*@ mos_max mos_off_late_v xdrvl xdutl
*@ mos_max mos_off_v xdrv xdut xdrvl xdutl
.endc
.end
