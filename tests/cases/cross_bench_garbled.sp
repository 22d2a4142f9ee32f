* cross_bench_garbled.sp: a row on a fixed reference, with no ramp
vcc   VCC 0 2.7
iref  VCC VBN 50u
xbm   VBN VCC 0 bias_mirror
x0    A A_N Y0 Y0_N VBN VCC E0 cml_buf_x1
.end
