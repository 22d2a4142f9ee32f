* vbe_replica.sp: npn13G2 Vbe at 1 mA collector current, Vce 1.2 V
* ----------------------------------------------------------------------------
* benches/vbe_replica.sp
* Replica Vbe of one npn13G2 at 1 mA
* ----------------------------------------------------------------------------
* The HBT corner and temperature are set by felane/study/vbe_replica.sh,
* which writes corner.inc beside this deck.

.include corner.inc

vc c 0 1.2
vb b 0 0.9
xq c b 0 0 npn13G2 Nx=1 le=0.9u we=0.07u

.control
dc vb 0.6 1.1 0.0005
meas dc vbe_1ma find v(b) when i(vc)=-1m
.endc
.end
