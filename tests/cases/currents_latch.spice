* ----------------------------------------------------------------------------
* tests/cases/currents_latch.spice
* Cross-coupled pair in hold, for the stored-value operating points
* ----------------------------------------------------------------------------

.SUBCKT case_latch
+ Q Q_N VBN VCC VEE
xq1 Q_N Q tail VEE npn13G2 Nx='1' le='0.9u' we='0.07u'
xq2 Q Q_N tail VEE npn13G2 Nx='1' le='0.9u' we='0.07u'
xr1 VCC Q VEE rppd w='0.5u' l='1.5u' m='1'
xr2 VCC Q_N VEE rppd w='0.5u' l='1.5u' m='1'
xm1 tail VBN s1 VEE sg13_lv_nmos w='4u' l='0.5u' ng='2' m='1'
xrd1 s1 VEE VEE rppd w='1u' l='1.27u' m='1'
.ENDS
