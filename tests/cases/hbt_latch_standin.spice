* ----------------------------------------------------------------------------
* tests/cases/hbt_latch_standin.spice
* Behavioural hbt_latch and bias_mirror for the bench tests
* ----------------------------------------------------------------------------
*
* Each output hangs from VCC on 270 ohm and a load capacitor, and 1 mA is
* steered between them by D while CK is above CK_N and by Q_N - Q otherwise.
* The capacitor sets how fast a loop of two divides, and with
* standin_follow = 0 the latch never takes D.

.param standin_cap    = 20f
.param standin_follow = 1

.subckt hbt_latch D D_N CK CK_N Q Q_N VBN VCC VEE
bopen open 0 V = {standin_follow} * (0.5 + 0.5 * tanh((v(CK) - v(CK_N)) / 0.02))
bx    x    0 V = v(open) * (v(D_N) - v(D)) + (1 - v(open)) * (v(Q_N) - v(Q))
rq    VCC  Q   270
rqn   VCC  Q_N 270
cq    Q    0   {standin_cap}
cqn   Q_N  0   {standin_cap}
bq    Q    tail I = 0.5m + 0.5m * tanh(v(x) / 0.03)
bqn   Q_N  tail I = 0.5m - 0.5m * tanh(v(x) / 0.03)
rtail tail VEE 1
.ends

.subckt bias_mirror VBN VCC VEE
rvbn VBN VEE 17k
.ends
