* cross_reference_garbled.spice: reference devices with unreadable sizes
.subckt bias_mirror VBN VCC VEE
xmref VBN VBN VEE VEE sg13_lv_nmos w='0.8x' l='0.5u' ng=1
xmbare VBN VBN VEE VEE sg13_lv_nmos w=0.8 l='0.5u' ng=1
.ends
