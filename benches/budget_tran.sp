* budget_tran.sp: one 10 ns transient of the extracted cml_buf_x1, 1 ps step
* ----------------------------------------------------------------------------
* benches/budget_tran.sp
* CI budget probe: extracted cml_buf_x1 transient
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../extracted/cml_buf_x1.spice
.include ../../extracted/bias_mirror.spice

* Two extracted cells share nets, and their operating point needs gmin
* 1e-10 (design review row F5).
.options gmin=1e-10

.param vcc = 2.7
.param vbe = 0.88
.temp 25

* supply and bias_mirror with its 50 uA reference
vcc VCC 0 {vcc}
iref VCC VBN 50u
xbias VBN VCC 0 bias_mirror

* L1 drive, 1 GHz toggle
va  A   0 pulse({vcc-vbe-0.20} {vcc-vbe+0.05} 0.1n 20p 20p 0.48n 1n)
vb  A_N 0 pulse({vcc-vbe+0.05} {vcc-vbe-0.20} 0.1n 20p 20p 0.48n 1n)

* device under test and a two-input load
xdut  A   A_N Y  Y_N  VBN VCC 0 cml_buf_x1
xload Y   Y_N Z  Z_N  VBN VCC 0 cml_buf_x1

.control
tran 1p 10n
meas tran ymax max v(y) from=5n to=10n
meas tran ymin min v(y) from=5n to=10n
.endc
.end
