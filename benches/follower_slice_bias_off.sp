* follower_slice_bias_off.sp: follower over a series rppd and a tail slice, bias off
* ----------------------------------------------------------------------------
* benches/follower_slice_bias_off.sp
* Slice voltage of a follower tail with VBN at 0 V
* ----------------------------------------------------------------------------
* Fast corner at 2.835 V. The follower base sits at VCC because the
* preamp above it draws no current while the bias is off.

.lib cornerMOSlv.lib mos_ff
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs

vcc vcc 0 2.835
vbn vbn 0 0
xq  vcc vcc out 0 npn13G2 Nx=1 le=0.9u we=0.07u
xrs out drain 0 rppd w=0.5u l=1.6u
xm  drain vbn src 0 sg13_lv_nmos w=4u l=0.5u ng=2
xrd src 0 0 rppd w=1u l=1.27u

.control
option temp=-40
op
let vds = v(drain) - v(src)
echo "slice_vds_cold_v = $&vds"
option temp=125
op
let vds = v(drain) - v(src)
echo "slice_vds_hot_v = $&vds"
.endc
.end
