* cross_buffer_uneven.spice: tail slices of two sizes, and slices on two tails
.SUBCKT cml_buf_x1
+ A A_N Y Y_N VBN VCC VEE
xm1
+ tail VBN s1 VEE
+ sg13_lv_nmos
+ w='4u' l='0.5u' ng='2' m='1'
xm2
+ tail VBN s2 VEE
+ sg13_lv_nmos
+ w='2u' l='0.5u' ng='2' m='1'
.ENDS

.SUBCKT cml_buf_x1_split
+ A A_N Y Y_N VBN VCC VEE
xm1
+ tail VBN s1 VEE
+ sg13_lv_nmos
+ w='4u' l='0.5u' ng='2' m='1'
xm2
+ tail_b VBN s2 VEE
+ sg13_lv_nmos
+ w='4u' l='0.5u' ng='2' m='1'
.ENDS
