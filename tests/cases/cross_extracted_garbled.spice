* cross_extracted_garbled.spice: a wire resistor with a unit
.subckt cml_buf_x1 A A_N Y Y_N VBN VCC VEE
X1 ey__emitter0xt0 Y__label0xt0 VEE__label0xt0 rppd l=0.68u w=2u b=0
X2 eyn__emitter0xt0 Y_N__label0xt0 VEE__label0xt1 rppd l=0.68u w=2u b=0
X3 Y__label0xt1 VEE__label0xt2 VEE__label0xt3 rhigh l=7u w=0.5u b=0
Xqly VCC by ey VEE npn13g2 nx=1
Xqlyn VCC byn eyn VEE npn13g2 nx=1
Rw0 ey ey__emitter0xt0 6ohm
Rw1 Y__label0xt0 Y__label0xn0 10.0
Rw2 Y__label0xt0 Y__label0xn0 10.0
Rw3 Y__label0xn0 Y 3.0
Rw4 Y__label0xn0 Y__label0xt1 50.0
Rw5 Y__label0xt7 Y__label0xt8 2.0
Rw6 eyn eyn__emitter0xt0 1.0
Cw0 VBN VEE 1e-15
Cw1 VBN__label0xt0 A 2e-15
Cw2 VBN VBN__label0xt0 5e-15
.ends cml_buf_x1
