* buffer_ring_extracted.spice: outputs of a cml_buf_x2 in the form signoff extract writes
* Y: 0.5 + 1.0 + 0.25 + 0.3 fF, 4 + 1 ohm load to pin, 6 ohm emitter to load
* Y_N: 2.0 + 0.25 fF, 10 || 10 + 2 ohm load to pin, 8 ohm emitter to load
.subckt cml_buf_x2 A A_N Y Y_N VBN VCC VEE
X0 Y__label9xt0 VEE__label0xt1 VEE__label0xt2 rhigh l=5u w=0.5u b=0 postsim=1
X1 ey__emitter3xt0 Y__label9xt2 VEE__label0xt3 rppd l=0.5u w=5u b=0 postsim=1
X2 eyn__emitter2xt0 Y_N__label10xt2 VEE__label0xt4 rppd l=0.5u w=5u b=0 postsim=1
X3 VCC__label1xt2 by__w_1398_3526t0 VEE__label0xt6 rppd l=0.7u w=1.2u b=0 postsim=1
Xqb Y A_N tail VEE npn13g2 nx=1
Xqa Y_N A tail VEE npn13g2 nx=1
Xqly VCC by ey VEE npn13g2 nx=1
Xqlyn VCC byn eyn VEE npn13g2 nx=1
Rw0 Y__label9xt2 Y__label9xn0 4
Rw1 Y Y__label9xn0 1
Rw2 Y__label9xn0 Y__label9xt0 40
Rw3 ey ey__emitter3xt0 6
Rw4 Y_N__label10xt2 Y_N__label10xn0 10
Rw5 Y_N__label10xt2 Y_N__label10xn0 10
Rw6 Y_N Y_N__label10xn0 2
Rw7 eyn eyn__emitter2xt0 8
Rw8 VEE VEE__label0xt3 3
Cw0 Y__label9xt2 VEE 5e-16
Cw1 VEE Y__label9xn0 1e-15
Cw2 Y_N__label10xn0 Y__label9xn0 2.5e-16
Cw3 ey__emitter3xt0 Y 3e-16
Cw4 Y Y__label9xn0 7e-16
Cw5 Y_N VEE 2e-15
Cw6 by__w_1398_3526t0 VEE 9e-16
Rfloat0 net_0_94_1_5 0 1e15
.ends cml_buf_x2
