* bench_mos.sp: highest terminal pair of two slices at fixed voltages
* ----------------------------------------------------------------------------
* tests/cases/bench_mos.sp
* Case for the mos_max marker of felane/characterise/bench.py
* ----------------------------------------------------------------------------
*
* The second gate sits at vcc, so vcc = 1.4 puts the highest pair (gate to
* bulk) in the second device and vcc = 1.0 leaves it at the first drain.

.include header.sp

vd1 d1 0 1.2
vg1 g1 0 0.3
vd2 d2 0 0.9
vg2 g2 0 {vcc}
vs  s  0 0.1
xa  d1 g1 d2 g2 s 0 case_pair

.control
op
*@ mos_max mos_v xa
.endc
.end
