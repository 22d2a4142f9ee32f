* cml_buf_x1_levels_dc.sp: output levels at the operating point, fanout 2
* ----------------------------------------------------------------------------
* benches/cml_buf_x1_levels_dc.sp
* cml_buf_x1 static output levels in both input states
* ----------------------------------------------------------------------------
*
* The circuit of cml_buf_x1_levels.sp twice, with A held low and held high,
* for the cross-check of its settled levels. Six extracted cells need gmin
* 1e-10 (design review row F5).

.include header.sp
.options gmin=1e-10

* The stand-in bias, started at 0 V, left the operating point of the tt
* case singular; this starts it near its own level.
.nodeset v(VBN)=0.7

vcc   VCC 0 {vcc}
xbias VBN VCC 0 bias_stand_in
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u
bvbe  vdrive 0 V = {replica} * (v(VCC) - v(rep)) + (1 - {replica}) * {vbe}

* A low
ba    A   0 V = v(VCC) - v(vdrive) - 0.20
bb    A_N 0 V = v(VCC) - v(vdrive) + 0.05
xdut  A A_N Y  Y_N  VBN VCC 0 cml_buf_x1
xl1   Y Y_N Z1 Z1_N VBN VCC 0 cml_buf_x1
xl2   Y Y_N Z2 Z2_N VBN VCC 0 cml_buf_x1

* A high
bah   AH   0 V = v(VCC) - v(vdrive) + 0.05
bbh   AH_N 0 V = v(VCC) - v(vdrive) - 0.20
xduth AH AH_N YH  YH_N  VBN VCC 0 cml_buf_x1
xl1h  YH YH_N Z1H Z1H_N VBN VCC 0 cml_buf_x1
xl2h  YH YH_N Z2H Z2H_N VBN VCC 0 cml_buf_x1

.control
op
let y_low = v(y)
let yn_high = v(y_n)
let y_swing = (v(yh) - v(y)) * 1000
echo "y_low_v = $&y_low"
echo "yn_high_v = $&yn_high"
echo "swing_y_mv = $&y_swing"
.endc
.end
