* stress_held.spice: two slices and two HBTs whose terminals are held from outside
.subckt held_pair D1 G1 D2 G2 S C1 B1 E1 C2 B2 E2 VEE
xm1 D1 G1 S VEE sg13_lv_nmos w=1u l=0.5u ng=1
xm2 D2 G2 S VEE sg13_lv_nmos w=1u l=0.5u ng=1
xr  S  VEE VEE rppd w=1u l=1.27u
xq1 C1 B1 E1 VEE npn13g2 nx=1
xq2 C2 B2 E2 VEE npn13g2 nx=1
.ends
