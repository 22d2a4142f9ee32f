* cml_buf_x1_late_reference.sp: device voltages with the reference 20 ns late
* ----------------------------------------------------------------------------
* benches/cml_buf_x1_late_reference.sp
* cml_buf_x1 power-up, supply ramp before the bias reference
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/stress.py. VCC ramps up in 10 ns and the 50 uA
* reference reaches bias_mirror 20 ns later. The driver's inputs
* toggle at 1 GHz throughout, at L1 levels from a replica npn13G2 on a
* steady supply, shifted down with the ramping one.

vcc   VCC 0 {vdd}
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u

vramp VCC_R 0 pwl(0 0 10n {vdd})
iref  VCC_R VBN pwl(0 0 30n 0 30.1n 50u)
xbias VBN VCC_R 0 bias_mirror

vsq   sq 0 pulse(0 1 0 8p 8p 492p 1n)
bi    I   0 V = max(v(VCC_R) - v(VCC) + v(rep) - 0.20 + 0.25 * v(sq), 0)
bin   I_N 0 V = max(v(VCC_R) - v(VCC) + v(rep) + 0.05 - 0.25 * v(sq), 0)

xdrv  I I_N A A_N VBN VCC_R 0 cml_buf_x1
xdut  A A_N Y Y_N VBN VCC_R 0 cml_buf_x1

.control

* Largest step 1 ps: at 20 ps, against 8 ps edges, forward Vbc read 17 mV
* high and the Vce peak 26 mV low.
* KLU, which ran this deck in about 60% of the time of Sparse 1.3. It is
* no general choice: under KLU the cml_buf_x2 deck and the qcml_latch
* transients ran several times slower.
option klu
tran 1p 60n 0 1p
*@ mos     mos_off_v xdrv xdut
*@ vce     vce_max_v xdrv xdut
*@ vbe_rev vbe_rev_v xdrv xdut
*@ vbc_fwd vbc_fwd_v xdrv xdut
.endc
.end
