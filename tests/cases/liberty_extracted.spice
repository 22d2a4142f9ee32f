* cml_buf_x1 ports on a continued .subckt line
.subckt cml_buf_x1 A A_N Y Y_N
+ VBN VCC VEE
X0 Y VEE VEE rhigh l=5u w=0.5u
.ends cml_buf_x1
