* ----------------------------------------------------------------------------
* tests/cases/qcml_latch_standin.spice
* Behavioural qcml_latch and bias_mirror for the bench tests
* ----------------------------------------------------------------------------
*
* Each output hangs on 270 ohm and a load capacitor from a node 0.8 V below
* VCC, near the L1 high level. 1 mA is steered between the outputs by D
* while CK is above CK_N and by Q_N - Q otherwise. The cell's rhigh bleeds
* return to VEE from copies of Q, Q_N and the tail, so they load no output
* and the bench's replicas cancel them exactly. The capacitor sets how fast
* a loop of two divides, and with standin_follow = 0 the latch never takes D.

.param standin_cap    = 20f
.param standin_follow = 1

.subckt qcml_latch D D_N CK CK_N Q Q_N VBN VCC VEE
vtop  VCC  top  0.8
bopen open 0 V = {standin_follow} * (0.5 + 0.5 * tanh((v(CK) - v(CK_N)) / 0.05))
bx    x    0 V = v(open) * (v(D_N) - v(D)) + (1 - v(open)) * (v(Q_N) - v(Q))
rq    top  Q   270
rqn   top  Q_N 270
cq    Q    0   {standin_cap}
cqn   Q_N  0   {standin_cap}
bq    Q    tail I = 0.5m + 0.5m * tanh(v(x) / 0.03)
bqn   Q_N  tail I = 0.5m - 0.5m * tanh(v(x) / 0.03)
rtail tail VEE 1
bcq   cq   0   V = v(Q)
bcqn  cqn  0   V = v(Q_N)
bct   ct   0   V = v(tail)
xrbq  cq   VEE VEE rhigh w=0.5u l=2.5u
xrbqn cqn  VEE VEE rhigh w=0.5u l=2.5u
xrtb  ct   VEE VEE rhigh w=0.5u l=5u
.ends

.subckt bias_mirror VBN VCC VEE
rvbn VBN VEE 17k
.ends
