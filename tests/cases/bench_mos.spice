* bench_mos.spice: two slices whose terminals are held from outside
.subckt case_pair D1 G1 D2 G2 S VEE
xm1 D1 G1 S VEE sg13_lv_nmos w=1u l=0.5u ng=1
xm2 D2 G2 S VEE sg13_lv_nmos w=1u l=0.5u ng=1
xr  S  VEE VEE rppd w=1u l=1.27u
.ends
