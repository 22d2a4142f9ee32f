=========
CI budget
=========

CI must finish within 60 minutes on a 2-core machine, with 20% of that kept
free. This page records the probe that sizes the characterisation grids and
the stage times of a whole CI run. Every figure names the run that made it.

1 Budget probe
==============

One transient of the extracted cml_buf_x1 and one kit DRC of cml_buf_x1 were
timed on two cores, as the budget stage of the felane architecture, section
12 asks. Both were run by ``make budget`` (``felane/characterise/budget_probe.sh``)
on 2026-12-19, first at commit 6e13928, when cml_buf_x1 was extracted with
C only, and again on the tree of commit af61c5c, which signs it off on RC
extraction. The figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - run
     - 6e13928, C only
     - af61c5c, RC
     - command
   * - ngspice transient, 10 ns, 1 ps step, one thread
     - 12.6 s
     - 27.3 s
     - ``taskset -c 0,1 ngspice -b benches/budget_tran.sp`` on the netlist
       that ``signoff extract signoff/felane.toml cml_buf_x1`` writes, with
       a second cml_buf_x1 as load
   * - kit DRC of cml_buf_x1, extra rules on, density off
     - 114.2 s
     - 119.1 s
     - ``taskset -c 0,1 $PYTHON_EXE run_drc.py --path=build/gds/cml_buf_x1.gds
       --topcell=cml_buf_x1 --mp=2 --no_density`` with the kit's
       ``run_drc.py``

On the RC netlist the transient costs about 2.7 s of one core per simulated
nanosecond at a 1 ps step, twice the C-only cost. The characterisation
stage has 10 minutes on two cores, which is 1,200 core-seconds, or about 220
runs of a 2 ns window on RC netlists. The benches of signoff's spec check,
which section 2 counts in the signoff stage, are not charged to it. The setup and hold bisection of
both latches at two corners, estimated at 1,700 runs in the design review
(finding R9), would take about 77 minutes on two cores at that cost, so the
grids of the characterisation issue must be sized down from that estimate,
for example to a fixed count of 6 bisection steps for each constraint at one
grid point, with the 3 x 3 delay grids run as one transient for each input
slew.

signoff's own DRC of both cells took 37 s inside the CI run below. Its
command files in ``build/signoff/felane/drc`` show three KLayout runs over
the checked layout: the kit's ``ihp-sg13g2.drc`` once for the front end and
once for the back end, and the kit's maximal deck ``sg13g2_maximal.drc``,
which is the deck that ``run_drc.py`` adds as its extra rules. Density rules
run only on cells that set density, and antenna rules are not run.

2 Stage times
=============

A clean clone of commit 3d19a27, with hbt_latch in the library, was run
with ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on
2026-12-20, with the shared folder beside it. The stage times that
``make test`` printed are listed in the following table, beside those of
the same command on commit 9e271b3, with cml_buf_x2 and before
hbt_latch, on commit 6be8def, before cml_buf_x2, and on commit fc2f258,
before the characteriser and the 1 ps stress step. The rest of
this section describes the run of 6be8def. The views stage includes the terminal currents of the three cells
and the current check, and the characterise stage the 18 ngspice runs of
section 3. The unit stage makes sixteen conversions of test sticks under
KLayout, each start of KLayout with the kit's PCells taking about 4 s, and
solves the cross-coupled test case and bias_mirror at 18 and 6 operating
points. The block stage places and routes six cml_buf_x1, one bias_mirror
and four lane_tap with OpenROAD on two threads, and merges the cells' GDS.
The signoff stage runs benches cml_buf_x1 (six runs, each a 6 ns transient
and eight short toggle transients), cml_buf_x1_stress (six runs of three
decks, every transient at a 1 ps step, the late-reference deck 60 ns long),
bias_mirror (twelve runs of a 960 ns transient of nine extracted cells and
a 5 ns kick transient at 1 ps) and lane_tap at the locked corners and
``at`` points, bias_mirror's bench once more for its logic check, the arcs
check at three corners, the kit's DRC and LVS of the routed block, and the
fault pin_slice_only, which rebuilds the LEF and the block in a copy. The
cross stage extracted cml_buf_x1 and bias_mirror again and ran seven decks
of its own, two at a time. It now takes the netlists that the characterise
stage extracted.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 11

   * - stage
     - 3d19a27
     - 9e271b3
     - 6be8def
     - fc2f258
     - budget
   * - setup (both venvs, from PyPI)
     - 52 s
     - 47 s
     - 38 s
     - 85 s
     - 4 min
   * - views (schematics, currents, layouts, LEF, template page)
     - 50 s
     - 22 s
     - 13 s
     - 26 s
     - 2 min
   * - characterise (Liberty and Verilog at three corners)
     - 388 s
     - 193 s
     - 93 s
     -
     - 12 min, shared with the cross-checks
   * - unit tests
     - 83 s
     - 91 s
     - 55 s
     - 106 s
     - 2 min
   * - routed block (OpenROAD, GDS merge, route summary)
     - 46 s
     - 21 s
     - 9 s
     - 21 s
     - 3 min
   * - signoff run, whole, lock check, benches and faults included
     - 2040 s
     - 1500 s
     - 661 s
     - 647 s
     - 17 min
   * - cross-checks of signoff's figures and of one Liberty delay
     - 40 s
     - 41 s
     - 43 s
     - 77 s
     -
   * - total of .ci/run
     - 2700 s
     - 1916 s
     - 913 s
     - 965 s
     - 48 min

signoff reported 646 s for its spec check, 632 s for its logic check and
154 s for its arcs check, which ran beside one another, in the run of
6be8def. The signoff stage had 6 minutes left of its 17 then. With
cml_buf_x2's benches, stress decks and logic and arcs items it takes 25
minutes, 8 over its budget, and the whole run 32 of the 48 minutes that
the plan shares out. The latches' benches must come out of the rest, so
the overrun stands as the pending row budget:signoff.

In the run of 3d19a27 signoff reported 2019 s for its spec check, 781 s
for its logic check and 704 s for its arcs check. hbt_latch's two benches
add 18 runs, of which the stress bench's late-reference deck, 60 ns at a
1 ps step, is the longest, and its latch groups add the CK and D
transients and six constraint steps at each corner to the characterise
stage. The whole run took 45 of the 60 minutes, 3 over the 48 that the
plan shares out, so qcml_latch's benches cannot join until the stress
decks of every cell are made shorter. The same command on f1d50df, which
adds qcml_latch's schematic, benches and unit tests and the two-row cell
support, took 2997 s while other simulations ran on the machine's other
cores: setup 43 s, views 43 s, characterise 457 s, unit 145 s, block 62 s,
signoff 2190 s and cross 56 s.

With qcml_latch drawn, a clean clone of commit 2ef12c6 was run with the
same command on 2026-12-21 while a second clone ran on two other cores.
Its stages took setup 35 s, views 51 s, characterise 375 s, unit 147 s and
block 58 s, and it was stopped after 56 minutes with the last qcml_latch
stress runs still going. In ``signoff run signoff/felane.toml --only
spec`` on eight cores the same day, the benches took the following
core-seconds, summed over their run folders: cml_buf_x1 327,
cml_buf_x1_stress 537, cml_buf_x2 352, hbt_latch 192, hbt_latch_stress 726,
qcml_latch 731, qcml_latch_stress 2152 and bias_mirror 264. Of each
qcml_latch stress run, the late-reference deck with two latches took
about three quarters. Three changes followed. The late-reference decks of
cml_buf_x1 and hbt_latch run under KLU, with which the hbt_latch deck
printed the same figures as under Sparse 1.3 in about half the time.
KLU is set per deck, not in ``[spice]``, because it ran the cml_buf_x2
late-reference deck, qcml_latch's bias-off deck and every qcml_latch run
with a largest step over 1 ps several times slower. qcml_latch's
late-reference deck holds the latch under test alone, with D from a
powered neighbour, and the case of D from an unbiased master is left to
its bias-off deck. qcml_latch has no Liberty yet (section 3). A clean
clone of commit e1e1815, with those changes, was then run alone on the
machine with the same command. It passed in 3295 s: setup 47 s, views
56 s, characterise 311 s, unit 108 s, block 41 s, signoff 2641 s and
cross 90 s. That is 55 of the 60 minutes and 7 over the 48 that the plan
shares out, which stands as the pending row budget:signoff.

A clean clone of commit 5db2d70, which adds qcml_latch's neutralising
MIMs, the qcml_latch_repeat bench (six runs of a 1.5 ns transient at a
0.5 ps step) and the power-up note of the cross stage, was run alone with
the same command on 2026-12-21. It passed in 6547 s: setup 71 s, views
99 s, characterise 603 s, unit 208 s, block 113 s, signoff 5312 s and
cross 139 s. signoff reported 5276 s for its spec check, 1924 s for its
logic check and 1472 s for its arcs check.
The characterise stage did the same work as in the run of e1e1815 and
took 1.94 times as long, and the signoff stage took 2.01 times as long,
so the machine ran at about half the speed of that run and the new bench
adds little beside it. On this machine the run is 49 minutes over the 60.

3 Characterisation
==================

The characterise stage extracts the three cells with ``signoff extract``
and runs ``felane/characterise/liberty.py`` at tt, slow and fast. For each
corner it runs one transient for each of five input slews (the three grid
slews and the midpoints between them), each holding ten copies of
cml_buf_x1 with their own bias_mirror (five loads, A rising and A falling),
and one operating point with a 100 MHz AC run for the supply currents and
the VBN capacitance, so 18 ngspice runs of one thread each. The stage was
timed on the tree of commit 23c669f with ``taskset -c 0,1 make
characterise`` on 2026-12-20, twice, while no other simulation ran on the
machine. Both runs wrote the same files. The figures of the second run are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - run
     - time
     - note
   * - whole stage, timed as ``make test`` times it
     - 84 s
     - 81 s in the first run
   * - characteriser, 18 ngspice runs on two workers
     - 80.9 s
     - 156 core-seconds
   * - tt, five transients and one operating point
     - 77.7 core-s
     - each operating point needs gmin and source stepping
   * - slow, the same runs
     - 36.7 core-s
     -
   * - fast, the same runs
     - 39.5 core-s
     -

One transient costs 9.5 core-seconds on average. At commit 55cbe1c, with
trtol 1 in place of 0.2, the same stage took 69 s, but its slews at the
fast corner read up to 0.6 ps high. Halving the settling time of a
transient from 2 ns to 1 ns saved 0.2 s of 12.7 s in the 12 ps transient
at tt and 0.7 s of 4.9 s at slow, so the runs keep 2 ns.

The release 0.2 characterisation is projected from that average in the
following table, counted in such transients at each corner. A cell's
transient is scaled by its tail slices against the four of cml_buf_x1,
which stands in for its size. A latch has a CK to Q and a D to Q grid of
five transients each. Setup and hold, for D rising and falling, are four
searches of six bisection steps at one grid point. Each step is one
transient of four copies over about 1.2 ns, which counts as a quarter of a
grid transient. The cells not drawn yet take their tail slices from the
felane architecture, section 5, so their figures are estimates.

.. list-table::
   :header-rows: 1
   :widths: 22 10 40 14

   * - cell
     - tail slices
     - transients at each corner
     - core-s, three corners
   * - cml_buf_x1
     - 4
     - 5
     - 142
   * - cml_buf_x2
     - 8
     - 5, at twice the size
     - 284
   * - ef_follower
     - 4
     - 5
     - 142
   * - ch_preamp
     - 6
     - 5, at 1.5 times
     - 213
   * - hbt_latch
     - 4
     - 10 and 6 steps of a quarter
     - 327
   * - qcml_latch
     - 6
     - 10 and 6 steps of a quarter, at 1.5 times
     - 491
   * - cml_dff
     - 8
     - 5 and 6 steps of a quarter, at twice the size
     - 370
   * - cml_div2
     - 8
     - 5, at twice the size
     - 284
   * - total
     -
     -
     - 2,254

The 2,254 core-seconds take about 19 minutes on two cores, against the
12 minutes of the felane architecture, section 12. The simulated slew
midpoints cost two of every five grid transients. Dropping them, and
keeping the load midpoints, which ride in the same transient, brings the
projection to about 12 minutes, with nothing to spare, so the grids or the
run settings must be sized again before the latches are characterised.

The drawn qcml_latch is far dearer than the projection's 491
core-seconds. Its extracted netlist holds 28 sg13_lv_nmos, the 20 um clock
switches split into their fingers, against 8 in hbt_latch. With KLU in the
characteriser's options, as tried on 2026-12-21, its CK and D transients at
tt took 440 to 540 s each on eight busy cores. Under Sparse 1.3 the first
nanosecond of the 12 ps CK transient took 30.5 s on one core, with 206 time
points against 862 under KLU, so its 16 runs a corner come to about 20
minutes of one core, and the three corners to an hour. ``make
characterise`` therefore leaves qcml_latch out (UNCHARACTERISED in the
Makefile), and its Liberty, logic and arcs items stand in
``signoff/pending``.
