* ----------------------------------------------------------------------------
* tests/cases/liberty_latch_stand_in.spice
* Stand-in two-level HBT latch for the characteriser
* ----------------------------------------------------------------------------
* Written for the characteriser's latch runs until the hbt_latch schematic
* exists. Transparent while CK is high, holds while CK is low.
.subckt hbt_latch D D_N CK CK_N Q Q_N VBN VCC VEE

* Loads
xrl   VCC Q   VEE rppd w=2u l=1.25u m=1
xrln  VCC Q_N VEE rppd w=2u l=1.25u m=1

* Data pair
xqd   Q_N D   ed VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqdn  Q   D_N ed VEE npn13G2 Nx=1 le=0.9u we=0.07u

* Hold pair
xqh   Q_N Q   eh VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqhn  Q   Q_N eh VEE npn13G2 Nx=1 le=0.9u we=0.07u

* Clock pair
xqc   ed  CK   tail VEE npn13G2 Nx=1 le=0.9u we=0.07u
xqcn  eh  CK_N tail VEE npn13G2 Nx=1 le=0.9u we=0.07u

* Tail slices
xm1   tail VBN s1 VEE sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xm2   tail VBN s2 VEE sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xm3   tail VBN s3 VEE sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xm4   tail VBN s4 VEE sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xrd1  s1 VEE VEE rppd w=1u l=1.27u m=1
xrd2  s2 VEE VEE rppd w=1u l=1.27u m=1
xrd3  s3 VEE VEE rppd w=1u l=1.27u m=1
xrd4  s4 VEE VEE rppd w=1u l=1.27u m=1
xrtb  tail VEE VEE rhigh w=0.5u l=5u m=1
.ends
