* cml_buf_x1_delay.sp: fanout-2 delay behind a shaping stage
* ----------------------------------------------------------------------------
* benches/cml_buf_x1_delay.sp
* cml_buf_x1 input-to-output delay, two load inputs
* ----------------------------------------------------------------------------
*
* An ideal 1 GHz L1 drive feeds a first cml_buf_x1, so the buffer under test
* sees the edges of its own kind, and it drives two inputs. delay_ps runs
* from the 50% crossing of the input difference to that of the output
* difference, averaged over the rising and falling edge. delay_se_ps does
* the same single-ended, each pin at 50% of its own swing, as signoff
* measures. Four extracted cells need gmin 1e-10 (design review row F5).

.include header.sp
.options gmin=1e-10

* The stand-in bias, started at 0 V, left the operating point of the tt
* case singular; this starts it near its own level.
.nodeset v(VBN)=0.7

vcc    VCC 0 {vcc}
xbias  VBN VCC 0 bias_stand_in
irep   rep 0 1m
xrep   VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u
bvbe   vdrive 0 V = {replica} * (v(VCC) - v(rep)) + (1 - {replica}) * {vbe}

vsq    sq 0 pulse(0 1 0.1n 20p 20p 0.48n 1n)
bs     S   0 V = v(VCC) - v(vdrive) - 0.20 + 0.25 * v(sq)
bsn    S_N 0 V = v(VCC) - v(vdrive) + 0.05 - 0.25 * v(sq)

xshape S S_N A A_N VBN VCC 0 cml_buf_x1
xdut   A A_N Y Y_N VBN VCC 0 cml_buf_x1
xl1    Y Y_N Z1 Z1_N VBN VCC 0 cml_buf_x1
xl2    Y Y_N Z2 Z2_N VBN VCC 0 cml_buf_x1

.control
tran 0.5p 4.8n

* differential
let a_diff = v(a) - v(a_n)
let y_diff = v(y) - v(y_n)
meas tran d_rise trig a_diff val=0 rise=1 td=4n targ y_diff val=0 rise=1 td=4n
meas tran d_fall trig a_diff val=0 fall=1 td=4n targ y_diff val=0 fall=1 td=4n

* single-ended, each pin at the middle of its own swing
meas tran a_max max v(a) from=4n to=4.8n
meas tran a_min min v(a) from=4n to=4.8n
meas tran y_max max v(y) from=4n to=4.8n
meas tran y_min min v(y) from=4n to=4.8n
let a_mid = (a_max + a_min) / 2
let y_mid = (y_max + y_min) / 2
meas tran s_rise trig v(a) val=$&a_mid rise=1 td=4n targ v(y) val=$&y_mid rise=1 td=4n
meas tran s_fall trig v(a) val=$&a_mid fall=1 td=4n targ v(y) val=$&y_mid fall=1 td=4n

let delay = (d_rise + d_fall) / 2 * 1e12
let delay_se = (s_rise + s_fall) / 2 * 1e12
let rise = d_rise * 1e12
let fall = d_fall * 1e12
echo "delay_ps = $&delay"
echo "delay_se_ps = $&delay_se"
echo "delay_rise_ps = $&rise"
echo "delay_fall_ps = $&fall"
.endc
.end
