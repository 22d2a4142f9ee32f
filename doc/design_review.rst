=======================
Design review findings
=======================

This page holds the design-review findings of felane and the status of each
in this repository. Findings R1 to R15 come from Design review of the felane
plan, which was held on the plan before design work began. Three further
cases were read from the plan and the specification, and nothing was
simulated for them. Findings F1 to F6, S1 to S5, V1 to V5, and V6 to V10
with C1 come from the later reviews of the first landed cells, of wiring on
tracks, of the repaired buffer and of the signoff benches and bias_mirror
in the same document.
Section numbers refer to the felane architecture, and every limit named
here is the specification's. Each status names the issue or release that
will build the covering test or run.

1 Findings of the plan review
=============================

The findings of Design review of the felane plan are listed in the table
below with the change made to the design and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 22 15

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
     - status
   * - R1
     - high
     - At 2.375 V and -40 C the switching-pair emitter node of qcml_latch sits at 0.515 V, below the 0.57 V to 0.62 V that clock switch, tail slice and degeneration need. The tail slice falls into triode and the clock level sets the tail current.
     - VCC raised to 2.7 V and held within 5%, and L2 high set at VCC - 2 vbe + 0.55. The worst-corner stack closes with 0.09 V of margin (the felane architecture, section 2).
     - Specification rows for tail current and swing at 2.565 V and -40 C at both corners, and the stress bench.
     - not built yet (issue: latches)
   * - R2
     - high
     - The ef_follower emitter sits near 1.6 V, so a tail slice hung from it sees up to 1.75 V of Vds at the stress corner, above the 1.50 V MOS limit. One slice design cannot serve both followers and latches.
     - A series rppd drop above every slice hung from a node above 1.3 V keeps its Vds under 1.2 V. The stress bench adds the fast corner (ff, bcs).
     - Stress bench MOS-voltage figure on ef_follower and ch_preamp at 2.835 V, 125 C and the fast corner.
     - not built yet (issue: characterisation)
   * - R3
     - high
     - With the ch_preamp input common mode at VCC - 1.0 V, the stacked Vce of the Cherry-Hooper loop at -40 C leave one HBT with at least 1.43 V, above the 1.40 V steady-state Vce limit.
     - Input common mode raised to VCC - 0.75 V and a common-mode drop placed on the stage-2 loads, so that no HBT exceeds 1.3 V at -40 C. Case 2 of section 2 reopens this fix.
     - Stress bench at -40 C on ch_preamp.
     - not built yet (release 0.2)
   * - R4
     - high
     - Signoff levels written from the nominal 25 C swing fail the logic check on most cells. A slow-corner active-inductor 0 misses its bound, and an L0 bound of exactly VCC is never reached.
     - A vbe parameter for each locked corner, levels written in VCC and vbe, and output bounds 50 mV inside the nominal swing. The swing is held by its own specification row.
     - Signoff logic check at tt and slow, and the swing specification rows.
     - built: bench cml_buf_x1 is judged at tt, slow and fast (section 7), and signoff's logic check passes cml_buf_x1 at tt, slow and fast with levels written in VCC and vbe
   * - R5
     - medium
     - A delay bench that loads ch_preamp with copies of itself puts an L0 output on inputs built for a common mode 0.75 V lower. The load then saturates at a forward Vbc of about 0.48 V and the delay is not that of the lane.
     - Each cell drives two inputs of the cell that follows it in a lane, and drives copies of itself only where output and input levels match.
     - Datasheet delay benches, each naming its load.
     - not built yet (issue: characterisation)
   * - R6
     - medium
     - With a 0.1 mA bleed and RL sized for 250 mV, the off side adds VT ln 11 and the swing reaches 352 mV at slow. A cell driving its twin then sits at the 0.35 V forward-Vbc limit.
     - RL sized for I x RL = 190 mV, which gives 250 mV at tt and about 285 mV at slow. The bleed is stated and counted in every current figure.
     - Swing rows (200 mV to 320 mV) at both corners and the stress bench forward-Vbc figure.
     - built for cml_buf_x1: the swing and forward-Vbc rows pass at every corner after the resizing of section 10
   * - R7
     - medium
     - Clock tracks that join at abutment short the L1 clock of an hbt_latch to the L2 clock of a neighbouring qcml_latch. A Metal3 clock row across 31 lanes also takes 76 ps end to end.
     - Clock pins stop one track inside each cell edge, which is a rule of the lane template. Each row is fed from a Metal5 clock spine with a via stack per lane (the felane architecture, section 4).
     - Routed block with an hbt_latch beside a qcml_latch through signoff DRC and LVS, and the macro post-layout run with the row clock wiring.
     - hbt_latch built with CK and CK_N one track inside each edge (section 15.2); qcml_latch and the pair in the routed block not built yet (issue: latches)
   * - R8
     - high
     - A 1 mA ladder in 2 um rppd cannot step below 100 mV, against the 37.5 mV that eight lanes need. Preamp pairs without degeneration have almost no gain at a 262 mV threshold.
     - Full scale stated as 600 mVpp differential, ladder segments of 37.5 ohm drawn about 10 um wide, and preamp pairs emitter-degenerated to stay linear over 300 mV differential.
     - Macro post-layout run reporting the crossing of each lane against its designed threshold.
     - not built yet (release 0.2)
   * - R9
     - high
     - A CI budget of the full 60 minutes left no room for the routed block or the macro, and latch setup and hold alone need about 14 minutes on 2 cores.
     - Budget lines for the routed block and the macro with 12 minutes free (the felane architecture, section 12). The CI budget probe times one ngspice transient and one kit DRC on 2 cores. Liberty is run only on the signoff netlist and the datasheet on klayout-pex with one cross-check point.
     - Stage times printed by every CI run.
     - built: the budget probe, the CI stage times and the characterisation time with its release-0.2 projection (CI budget, sections 1 to 3)
   * - R10
     - medium
     - A 1 mA collector current along the 0.24 um Metal1 strip of the npn13G2 PCell is more than the strip may carry, and neither signoff nor the stress bench measures current density.
     - Construction rules in the lane template give the least width and cut count for each current, and collector current leaves through Via1 cuts along the strip. No own current-density check exists.
     - A pending row until an own check exists.
     - pending row (no own check)
   * - R11
     - high
     - No cell makes the L2 clock, and the lowest L1 level lies above the highest L2 level. cml_div2 therefore cannot clock another cml_div2 or the latches of a lane.
     - The macro clock pins take L2 from outside and say so. Release 0.3 adds cml_clkdrv, which takes an L1 clock and drives an L2 row spine (the felane architecture, section 10).
     - Bench of cml_clkdrv driving a row of qcml_latch, and until then a pending row naming the missing driver.
     - not built yet (release 0.3)
   * - R12
     - medium
     - The lane and macro had no bias source and VBN was an island in each row. Eight latches switching together kick VBN through their tail Cgd with nothing to hold it.
     - A bias_mirror at each row end, fed from the reference-current pin of the macro, with a MOS capacitor on VBN. The routed block routes VBN as a net, and that part belongs to the routed block issue.
     - Macro post-layout run printing VBN ripple and the tail current of each lane.
     - bias_mirror is built with its MOS capacitor, and a row of eight cml_buf_x1 on one bias_mirror is run by its bench (section 8); the routed block routes VBN from one bias_mirror. The macro and its run are not built yet (release 0.2)
   * - R13
     - medium
     - ihp-hdl21 passes bare numbers in device parameters to ngspice as metres, and a generic Bipolar compiles with Nx forced to 1 and bn left open.
     - Cells use the kit device classes (NPN13G2, LV_NMOS, RPPD) with every size written with its unit prefix (the felane architecture, section 11).
     - A unit test holding every exported device size to the stick description.
     - built: a unit test holds the exported and the committed sizes of every device to its stick description
   * - R14
     - medium
     - Lane 2k+1 reads 1 below its negative threshold, which breaks the thermometer code. Its kick on the shared tap is also left uncancelled while lane 2k is at threshold, and a slow ramp cannot show this.
     - The macro crosses the output pairs of the odd lanes, and the post-layout run adds a full-scale step at the clock rate.
     - Macro post-layout step run reporting the disturbance on each shared tap.
     - not built yet (release 0.2)
   * - R15
     - medium
     - A Liberty delay taken at the differential crossing differs from the single-ended 50% measurement of signoff by about 1.4 ps on a 5.9 ps delay, which is most of the 2 ps allowance.
     - The characteriser measures as signoff does, and the differential delay of the datasheet is a separate, labelled figure.
     - Signoff arcs check at both corners.
     - built for cml_buf_x1: the characteriser measures each pin single-ended at 50% of its own swing, and signoff's arcs check passes every delay and slew at tt, slow and fast; the datasheet's differential delay comes with the datasheet issue

A status changes only when the named test or run exists in the repository.

2 Cases from the plan and specification
=======================================

The three cases read from the plan and the specification are listed in the
table below with the direction suggested for each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - case
     - failing case
     - suggested direction
     - status
   * - 1
     - Rows at -40 C keep the vbe parameter of their corner, but the real Vbe at that temperature is higher. The bench then drives L1 and L2 too high and a headroom failure stays hidden.
     - The benches derive L1 and L2 from a replica npn13G2 at 1 mA at the temperature and process of each row.
     - built for L1: the replica run gives 0.940 V at hbt wcs and -40 C against the slow parameter of 0.82 V, and 0.925 V at hbt typ and -40 C against 0.88 V. Every deck of signoff/felane.toml drives L1 from a replica npn13G2 at 1 mA at the run's own temperature (section 7). L2 comes with qcml_latch
   * - 2
     - The common-mode drop on the ch_preamp stage-2 loads moves its output off L0, which conflicts with the pin levels and with the headroom of the qcml_latch stack.
     - The ch_preamp description returns the stage-2 loads to VCC and limits Vce another way, shown in a worked table at -40 C.
     - not built yet (release 0.2), listed in the pending list
   * - 3
     - With the bias off, the series rppd above a follower tail slice carries no current and drops nothing, so the slice sees about 2.2 V, above the 1.50 V MOS limit.
     - ef_follower gets a clamp that holds at zero current, and the stress bench adds supply-on, reference-off and power-up cases.
     - held for the plan: a follower with its base at VCC over a 1.6 um rppd and one off slice gives a slice Vds of 2.21 V at -40 C and 2.37 V at 125 C (fast corner, 2.835 V). The cell is not built yet (release 0.2), and the case is listed in the pending list

A status changes only when the named test or run exists in the repository.

The case 3 figures were made by ``ngspice -b benches/follower_slice_bias_off.sp`` on
the development machine on 2026-12-19, with the kit's ``.spiceinit`` beside
the deck and PDK set to ihp-sg13g2.

The replica figures of case 1 were made by ``bash felane/study/vbe_replica.sh``
on the development machine on 2026-12-19, which simulates one npn13G2 at
1 mA and a Vce of 1.2 V with the kit's models. Its full table is given below.

.. list-table::
   :header-rows: 1

   * - hbt corner
     - -40 C
     - 25 C
     - 125 C
   * - typ
     - 0.925 V
     - 0.876 V
     - 0.795 V
   * - wcs
     - 0.940 V
     - 0.892 V
     - 0.813 V
   * - bcs
     - 0.912 V
     - 0.862 V
     - 0.779 V

3 Findings on the first landed cells
====================================

The findings of Design review of the felane plan, section Review of the
first landed cells, are listed in the table below. The figures of F1, F3
and F4 after the repairs are given in section 7.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 22 15

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
     - status
   * - F1
     - high
     - At 1 GHz and fanout 2 the settled low output of cml_buf_x1 sat at 1.692 V at tt against the L1 highest-0 bound of 1.690 V, and at 1.614 V at slow against 1.615 V. The drawn load (rppd 2 um by 0.6 um) was far below the RL of the plan.
     - The load is sized on the RC extraction. rly and rlyn are now 2 um by 0.78 um (section 10), and the tail bleed of F3 adds its current to the low side. The Y_N pin sits nine tracks from its riser, and signoff's extraction places the collector of qa at the pin, so that path is a three-track Metal3 wire with six and two Via2 cuts. Its wiring from the rlyn head to the pin fell from 26.3 ohm to 11.5 ohm, against 5.0 ohm from rly to Y (section 7).
     - Rows cml_buf_x1_low_margin and cml_buf_x1_high_margin of signoff/felane.toml, which hold both settled levels of bench cml_buf_x1 25 mV inside the L1 bounds at tt, slow and fast, and the swing rows at every corner and at 2.565 V and -40 C. The settled swing is cross-checked against I (R_L + R_wire + r_E) + VT ln((I + I_bl) / I_bl) by ``make cross`` (V8).
     - built
   * - F2
     - high
     - The first cml_buf_x1 carried 1.0 mA to 1.2 mA through single Via1 and Via2 cuts of 0.4 mA each, through 0.2 um Metal2 and Metal3 output straps of 0.4 mA and 0.3 um Metal2 emitter straps of 0.6 mA, and took its collector current along the 0.24 um Metal1 strip of the npn13G2 PCell.
     - Wiring on template tracks, with Metal2 risers of three or four tracks and via rows of four or six cuts on every path of 1 mA or more. Each collector current leaves its strip through six Via1 cuts in two rows. The paths are worked in section 6.
     - The current check of the layout step, which holds every wire and via to the operating points of section 6 (test_committed_stick_within_limits). test_first_straps_refused_as_worked_in_review computes the capacities of this row and refuses the first construction. Signoff drc, lvs and abutment of the redrawn cell.
     - built
   * - F3
     - high
     - With VBN at 0 V and VCC at 2.835 V, driven by an unbiased cml_buf_x1, the tail node floated to 1.57 V at -40 C and to 1.64 V to 1.71 V at 125 C, so the tail slices saw that much drain and gate-drain voltage against 1.50 V.
     - A tail bleed rtb, the rhigh of the output bleeds, runs from the tail to VEE. With no slice current the pair carries current into it, which holds the tail one Vbe of that current below the inputs. Drawn first 0.5 um by 7 um (23.0 kohm at 27 C, 18.3 kohm at 125 C and about 26.5 kohm at -40 C), it took about 43 uA at -40 C and 80 uA at 125 C from the tail voltages of section 7, and up to 0.095 mA of the switched current in normal operation (fast, 2.835 V, 125 C, section 6). Since section 10 all three bleeds are 0.5 um by 5 um (16.5 kohm at 27 C, 13.1 kohm at 125 C and about 19.2 kohm at -40 C, by the hand calculation in test_output_current_against_hand_calculation), which carry about 40% more at the same voltage. It sits beside the slices and adds no device in series, so the headroom at 2.565 V and -40 C of architecture section 2 is unchanged. Thick-oxide slices would have needed their own VBN in every row, and a gated clamp three more devices.
     - Bench cml_buf_x1_stress of signoff/felane.toml at tt, slow and fast, 2.835 V, -40 C and 125 C, with VBN at 0 V and toggling inputs and with the reference 20 ns after a 10 ns supply ramp. It prints mos_off_v, the highest Vgs, Vds or Vgd of any sg13_lv_nmos, which signoff holds to 1.50 V and the project's row cml_buf_x1_mos_bias_off_margin to 1.475 V. The search is tested on held voltages in tests/test_stress.py and cross-checked against the tail node of a second simulation by ``make cross``.
     - built
   * - F4
     - medium
     - RC extraction added 56 ohm (Y) and 57 ohm (Y_N) of via and strap resistance in series with the 113 ohm load. The swing at slow reached 323 mV with an ideal drive, against 320 mV, and C-only extraction hid it.
     - cml_buf_x1 signs off with ``parasitics = "rc"`` in signoff/felane.toml, and lane_tap keeps C only. The load is sized with the series resistance counted (F1).
     - Signoff lvs, pex and every bench on the RC netlist. ``make cross`` compares the delay with an independent deck on the same netlist (V7).
     - built
   * - F5
     - medium
     - A ring of four C-only cml_buf_x1 and a deck with two extracted loads failed the operating point at the default gmin, because nets are tied only through 1e15 ohm.
     - signoff sets ``gmin=1e-10`` in every simulation through ``[spice] options`` in signoff/felane.toml, which says why. The decks of three or more cells on the stand-in bias also set ``.nodeset v(VBN)=0.7``, without which the tt operating point was singular. With VBN from bias_mirror no deck sets a nodeset (V3).
     - Every run of signoff's benches.
     - built
   * - F6
     - low
     - The CI budget page said that signoff's DRC runs without the kit's extra rules, but its run log shows the kit's maximal deck on every cell.
     - The CI budget page, section 1, says what signoff runs, read from its command files.
     - None, a wording repair.
     - built

4 Findings on wiring on tracks
==============================

The findings of Design review of the felane plan, section Review of the
stick-on-tracks change, that this repository has built are listed in the
table below. Findings S3 to S5 concern the current check, which is
described in Current check of stick wiring.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 22 15

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
     - status
   * - S1
     - high
     - A 1.1 mA Metal3 wire needs two tracks (0.62 um). The next track lies 0.22 um away, and rule M3.e asks 0.24 um beside a line wider than 0.39 um over a run of more than 1 um.
     - The converter asks 0.24 um between nets wherever either shape is wider than 0.39 um and they run side by side for more than 1.0 um. A two-track Metal3 wire therefore claims the track on each side, while a two-track Metal2 wire keeps 0.28 um and claims none.
     - test_claim_refused and test_claim_clear with stick_beside_wide_metal3, stick_clear_of_wide_metal3 and stick_beside_wide_metal2; the run-length and width edges in test_stick.py.
     - built
   * - S2
     - medium
     - The claims held only template tracks and stick entries. The npn13G2 emitter plate (Metal2, 1.85 um by 1.555 um) covers Y pin track 17, a grown via pad overlaps track 8, and Metal3 tracks 2 and 70 sit 0.11 um from the rails.
     - Template tracks, with Metal3 tracks 2 and 70 held for the rails, PCell metal on every tracked layer and every via pad are claimed before a wire is judged. PCell metal belongs to the net of a wire that lands on it or a via placed at it.
     - test_claim_refused with stick_wire_over_plate and stick_wire_beside_via_pad, test_claim_clear with stick_wire_beside_plate, stick_wire_lands_on_plate and stick_wire_clear_of_via_pad, and test_template_tracks_reserved.
     - built
   * - S3
     - high
     - Summing both ends of one series path asks 2.1 mA where 1.1 mA flows. Taking the largest terminal lets a VEE bar of four slices pass at 0.25 mA where 1.0 mA flows, and per-terminal maxima over all states charge a tail 2.0 mA where 1.0 mA flows.
     - carries names the terminals on one side of the entry. Their signed currents are added within each operating point, and the entry is held to the largest sum. The currents file keeps every operating point apart. A list that names every terminal of its net is refused, because its sum is zero.
     - test_series_path_charged_once, test_merge_of_four_charged_their_sum and test_unequal_currents_summed_per_run (both orders of terminals and of points) in tests/test_current.py, with current_case.toml and current_case.json. Both ends of a series path named without the rest of the net still cancel, which test_both_ends_of_a_series_path_refused lists as a miss.
     - built, with one listed miss
   * - S4
     - high
     - A symmetric latch in hold, solved without a stored value, settles at its balanced point with 0.5 mA a side, so two cuts pass where the storing side carries 1.0 mA.
     - A cell with a storing loop is solved once for each stored value in each clock state, with .nodeset on the outputs and a pulling current swept to zero, because ngspice drops .nodeset when it falls back to gmin stepping (section 3 of Current check of stick wiring).
     - test_stored_values_hold_at_every_corner and test_unset_pair_settles_balanced in tests/test_currents.py, on the cross-coupled case currents_latch.spice. The currents of hbt_latch and qcml_latch come with the latches.
     - built; hbt_latch drawn and checked (section 15.2), qcml_latch not drawn yet
   * - S5
     - high
     - An entry without carries held to the largest single terminal of its net lets a VEE bar gathering 1.2 mA pass at 0.25 mA.
     - Such an entry is held to the whole current entering its net in the worst operating point, ports included.
     - test_unnamed_supply_bar_charged_net_total and test_net_total_takes_the_larger_side in tests/test_current.py.
     - built

5 Findings on the repaired buffer
=================================

The findings of Design review of the felane plan, section Review of the
repaired buffer, are listed in the table below. V5 came from the routing
probe of the same round.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 22 15

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
     - status
   * - V1
     - high
     - The project ran its own benches over its own corner table, parsed their figures, judged them against copies of the locked limits and applied its own pending rule, while signoff skipped every behaviour row of cml_buf_x1 for want of a bench. The signed-off record held none of the figures.
     - Every figure of a specification row is printed by a ``[[bench]]`` of signoff/felane.toml and judged by ``signoff run`` at every locked corner and ``at`` point. The device-voltage search is a ``command`` bench (felane/characterise/stress.py) that reads the extracted netlist from signoff. The level margins are ``[[spec]]`` rows of signoff/felane.toml. The project's runner, parser, judge and pending reader are removed, and its own code keeps only cross-checks, which read signoff's spec/values.csv.
     - Signoff's spec check of benches cml_buf_x1, cml_buf_x1_stress and lane_tap at tt, slow and fast; ``make cross`` (tests/test_cross.py).
     - built
   * - V2
     - high
     - With the bias off, an unbiased driver whose inputs toggle at 1 GHz lets the tail peak-detect them. The tail reached 1.466 V at tt and 125 C, and 1.500 V with hbt bcs and res wcs mixed, against 1.50 V.
     - The bias-off deck drives the unbiased driver with a 1 GHz L1 square, and so does the late-reference deck. The project's row cml_buf_x1_mos_bias_off_margin holds mos_off_v to 1.475 V at every locked corner, which the present tail bleed meets (section 7), so it is not resized. The mixed case is recorded as a run.
     - Bench cml_buf_x1_stress at 2.835 V, -40 C and 125 C at tt, slow and fast; ``bash felane/study/stress_at.sh`` for the mixed case.
     - built; the mixed case sat at 1.499 V with the 7 um tail bleed (section 7), and at 1.468 V with mos tt, 1.468 V with mos ss and 1.468 V with mos ff with the 5 um bleed of section 10 (``bash felane/study/stress_at.sh MOS wcs bcs 125`` on both decks at 86abbff)
   * - V3
     - medium
     - Four extracted cml_buf_x1 on the stand-in reference failed the operating point even with gmin 1e-10 and converged only with a nodeset on VBN.
     - Benches, the fixture of the logic check and the current check take VBN from bias_mirror with its 50 uA reference, extracted in the benches and the fixture and from its schematic in the current check. The stand-in and its nodesets are removed.
     - Bench bias_mirror (eight extracted cml_buf_x1 and one bias_mirror) and benches cml_buf_x1 and cml_buf_x1_stress at every corner and ``at`` point, none with a nodeset.
     - built; at -40 C the operating points of the buffer's decks need ngspice's gmin or source stepping, and the bias_mirror deck starts from zero instead (section 8)
   * - V4
     - low
     - signoff's RC extraction leaves out the wire resistance at npn13G2 terminals and roots the collector of qa at the Y_N pin, so the RC swing and delay omit the collector and emitter strap resistance.
     - The datasheet prints the klayout-pex figures beside signoff's RC figures at one point, with the difference.
     - Datasheet comparison at tt.
     - not built yet (issue: datasheet)
   * - V5
     - high
     - In a block of two chained cml_buf_x1 beside a lane_tap, the detailed router found no access point for the Y pin, a 0.2 um slice of a wide Metal2 wire under Metal3 obstructions.
     - The LEF gives each signal pin the whole piece of metal under its pin shape, so Y is the whole output strap, and each cell LEF spaces obstructions at their drawn width. The routed block holds six cml_buf_x1 and four lane_tap with every signal and bias pin connected, and each new row cell joins it in the issue that draws it (Routed block, sections 2 and 3).
     - ``make block``, which fails on a pin without an access point or a router violation (tests/test_route_report.py, tests/test_lef.py); signoff's routed check on that block.
     - built

6 Current paths of cml_buf_x1
=============================

The current check (Current check of stick wiring) holds every wire, via,
rppd and npn13G2 of cml_buf_x1 to its operating points at tt, slow and fast,
2.835 V, -40 C and 125 C. The largest current of each path, with its drawn
capacity, is listed in the table below, from build/current/cml_buf_x1.txt of
``make layout`` at e59d007. A branch carries the whole tail and the tail
bleed when its input is fully switched, and its load resistor then also
carries its own bleed. The tail bus is charged all four slices, although the
emitter risers meet it between the drains.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 14

   * - path
     - current
     - drawn
     - capacity
   * - slice drain to tail bus (each)
     - 0.268 mA
     - one Via1 cut, one-track Metal2 (0.20 um), one Via2 cut
     - 0.40 mA
   * - tail bus, Metal3 tracks 16 to 18
     - 1.073 mA
     - three-track Metal3 (1.04 um)
     - 2.08 mA
   * - tail bus to emitter plate (each)
     - 1.150 mA
     - six Via2 cuts, three-track Metal2 (1.16 um)
     - 2.40 mA, 2.32 mA
   * - tail bleed to tail bus
     - 0.095 mA
     - one Via1 cut, one-track Metal2, one Via2 cut
     - 0.40 mA
   * - collector strip to output riser (each)
     - 1.148 mA
     - six Via1 cuts in two rows over the strip
     - 2.40 mA
   * - output riser (each)
     - 1.148 mA
     - three-track Metal2 (1.16 um)
     - 2.32 mA
   * - output riser to load resistor (each)
     - 1.286 mA
     - four Via1 cuts on the resistor head, under four-track Metal2 (1.64 um)
     - 1.60 mA
   * - load resistor to load emitter (each)
     - 1.286 mA
     - four Via1 cuts, four-track and then three-track Metal2
     - 1.60 mA, 2.32 mA
   * - load collector to VCC rail (each)
     - 1.284 mA
     - six Via1 cuts, three-track Metal2, four Via2 cuts into the rail
     - 2.40 mA, 2.32 mA, 1.60 mA
   * - bleed taps (each)
     - 0.154 mA
     - one-track Metal2 and Metal3, one cut each
     - 0.40 mA
   * - load resistor rly, rlyn (rppd, 2 um)
     - 1.286 mA
     - rppd w = 2 um
     - 2.40 mA

The load path peaks at fast and 125 C, where the tail slices and the rhigh
bleeds carry most, and its four-cut rows then run at 80% of their limit.
Before the tail bleed the same rows had three cuts and ran within 0.6% of
their limit.

The Metal1 rects are outside the check, and their currents are worked below
as a hand calculation from the largest slice current above.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 14

   * - path
     - current
     - drawn
     - capacity
   * - degeneration to VEE rail (each)
     - 0.268 mA
     - Metal1, 0.96 um
     - 0.96 mA
   * - slice source to degeneration (each)
     - 0.268 mA
     - Metal1 bar 0.45 um, stubs 0.16 um at half a slice (0.134 mA)
     - 0.45 mA, 0.16 mA
   * - collector raise (each)
     - 1.148 mA
     - Metal1 0.80 um by 1.85 um over the strip. The current rises through it
       into six Via1 cuts in two rows, so only the share between neighbouring
       cuts runs along it
     - not worked

7 Electrical figures of cml_buf_x1
==================================

The figures of findings F1, F3, F4, V2 and R6 are given in this section.
They were printed by ``make signoff`` (``signoff run signoff/felane.toml``)
at 053b36f, which judges benches cml_buf_x1 and cml_buf_x1_stress of
signoff/felane.toml on the RC netlist that signoff extracts, at tt, slow
and fast and at each row's ``at`` point. VBN came from a stand-in bias, a
fifth of a tail slice on the 50 uA reference, which bias_mirror has since
replaced (section 8 gives the tail current from it). Every deck drives L1
from a replica npn13G2 at 1 mA at the run's own temperature, with 8 ps
edges, and the buffer under test drives two inputs of further extracted
cml_buf_x1.

The figures of bench cml_buf_x1 (``benches/cml_buf_x1.sp``) at each corner
are listed in the following table. The swing is the peak-to-peak of each
output over the sixth period of a 1 GHz toggle. A settled level is read
20 ps before the next input edge, and its margin is taken to the tighter of
the bounds written with the corner's vbe and with the replica's Vbe. The
tail current is the current into the cell's VEE, less that of rhigh
replicas of the three bleeds held at their nodes. The delay runs from the
50% crossing of the input difference to that of the output difference,
rising and falling. The toggle rate is the highest square-wave frequency at
which Y still swings 80% of its 1 GHz swing, by seven bisection steps from
10 GHz to 320 GHz.

.. list-table::
   :header-rows: 1
   :widths: 14 15 12 12 12 17 10

   * - corner
     - swing, Y and Y_N
     - least low margin
     - least high margin
     - tail
     - delay, rising and falling
     - toggle
   * - tt, 2.7 V, 25 C
     - 287.4 mV, 282.9 mV
     - 30.1 mV
     - 102.1 mV
     - 1.046 mA
     - 3.66 ps, 3.75 ps
     - 38.7 GHz
   * - slow, 2.565 V, 125 C
     - 303.5 mV, 303.2 mV
     - 36.2 mV
     - 125.6 mV
     - 1.032 mA
     - 4.83 ps, 4.92 ps
     - 28.0 GHz
   * - fast, 2.835 V, -40 C
     - 266.4 mV, 262.3 mV
     - 25.9 mV
     - 72.3 mV
     - 1.058 mA
     - 2.79 ps, 2.88 ps
     - 49.4 GHz

At 2.565 V and -40 C the swing is 280.4 mV and 274.4 mV at tt, 293.8 mV
and 290.1 mV at slow and 259.8 mV and 257.6 mV at fast, and the tail
current 1.033 mA, 1.038 mA and 1.027 mA. The lowest low margin, 25.9 mV at
fast, is the closest any level row comes to its limit. The toggle rate
meets the 20 GHz row and misses the 70 GHz goal at every corner. At tt the
same bench on the C-only netlist (``signoff sim signoff/felane.toml
cml_buf_x1 --corner tt -D parasitics=c``, run by ``make cross``) gives a
delay of 3.60 ps and 3.61 ps, so wire resistance adds 0.14 ps (4%), and a
low margin of 23.2 mV, which is why the load was sized on the RC netlist.

The highest device voltages of bench cml_buf_x1_stress at 2.835 V are
listed in the following table. Each run holds three decks. In
``benches/cml_buf_x1_stress.sp`` the buffer drives two loads at 1 GHz with
the bias on. In ``benches/cml_buf_x1_bias_off.sp`` VBN is held at 0 V and an
unbiased cml_buf_x1, whose inputs toggle at 1 GHz, drives the buffer. In
``benches/cml_buf_x1_late_reference.sp`` the supply ramps up in 10 ns, the
reference arrives 20 ns later and the inputs toggle throughout, so after
the reference the pair runs at fanout 1 into an unloaded buffer. Every
device of every cell counts. The MOS figures hold Vgs, Vds and Vgd, and
mos_off_v covers the last two decks.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 14 12 12

   * - corner, temperature
     - Vce peak
     - Vce at the operating point
     - reverse Vbe
     - forward Vbc
     - mos_max_v
     - mos_off_v
   * - tt, -40 C
     - 1.039 V
     - 0.955 V
     - 0.023 V
     - 0.318 V
     - 0.949 V
     - 1.159 V
   * - tt, 125 C
     - 0.912 V
     - 0.842 V
     - 0.018 V
     - 0.363 V
     - 1.216 V
     - 1.464 V
   * - slow, -40 C
     - 1.069 V
     - 0.984 V
     - 0.030 V
     - 0.371 V
     - 0.923 V
     - 1.157 V
   * - slow, 125 C
     - 0.943 V
     - 0.873 V
     - 0.022 V
     - 0.376 V
     - 1.185 V
     - 1.461 V
   * - fast, -40 C
     - 1.015 V
     - 0.925 V
     - 0.017 V
     - 0.290 V
     - 0.969 V
     - 1.155 V
   * - fast, 125 C
     - 0.887 V
     - 0.809 V
     - 0.012 V
     - 0.322 V
     - 1.238 V
     - 1.456 V

Every figure holds its row but forward Vbc, which reaches 0.363 V to
0.376 V in the late-reference deck at tt and 125 C and at slow, against
0.35 V. In the normal-operation deck at fanout 2 it is at most 0.338 V
(slow, 125 C). ``bash felane/study/stress_at.sh ss wcs wcs 125
benches/cml_buf_x1_fanout.sp`` at 125d170 gives 0.372 V for an unloaded
buffer driven by one at fanout 1, and 0.314 V for a buffer at fanout 2
driven the same way, so the unloaded output sets it.
The overshoot of the active-inductor loads adds to the input high and the
output low on each edge. The row stands in the pending list with these
values.

mos_off_v keeps at least 36 mV below 1.50 V at every locked corner, so the
project's row of 1.475 V holds and the tail bleed is not resized. Its
highest pair is a slice drain to its gate. A second simulation of the
schematic with static inputs (``benches/cml_buf_x1_tail_off.sp``, run by
``make cross``) puts the tail node at 1.451 V at fast and 125 C, against
1.456 V from the stress bench with toggling inputs.

hbt bcs with res wcs pairs the lowest Vbe, which raises the tail, with the
highest bleed resistance, which lets it rise further. No locked corner
pairs them. ``bash felane/study/stress_at.sh MOS wcs bcs 125
benches/cml_buf_x1_bias_off.sp benches/cml_buf_x1_late_reference.sp`` at
125d170 runs the bias-off and late-reference decks there at 2.835 V, and
gives mos_off_v of 1.499 V with mos tt, 1.499 V with mos ss and 1.498 V
with mos ff, so the 1.50 V limit holds there by 1 mV and the 25 mV margin
does not.

The cross-checks of ``make cross`` at 053b36f, since replaced by those of
section 13, are listed in the following table. Each compares the figure in signoff's spec/values.csv with a hand
calculation or a second simulation. The swing band is wide because the
peak-to-peak includes the overshoot of the active-inductor loads and the
formula leaves out the series resistances of the load HBTs. It still
catches a factor of 2 or a swapped sense.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 44

   * - check
     - signoff figure
     - against
     - rule
   * - cml_buf_x1_swing (tt)
     - 287.4 mV, 282.9 mV
     - 200.8 mV
     - 0.9 to 1.6 times I x RL + VT ln(1 + I/Ibl), with I the mirrored tail and the tail bleed
   * - cml_buf_x1_tail (tt)
     - 1.046 mA
     - 1.000 mA
     - within 10% of 20 x 50 uA
   * - cml_buf_x1_delay_c_rc (tt)
     - 3.75 ps
     - 3.61 ps
     - greatest RC delay within 1.0 ps of the greatest C-only delay
   * - cml_buf_x1_mos_bias_off_tail (fast, 2.835 V, 125 C)
     - 1.456 V
     - 1.451 V
     - within 30 mV of the schematic's tail node
   * - lane_tap_decoupling (tt)
     - 0.368 pF
     - 0.361 pF
     - within 5% of 1.5 fF/um2 over 238.5 um2 and 40 aF/um over 71 um of edge

The wiring between each load resistor and its output pin, worked by
``python felane/study/series_resistance.py`` on the RC netlist, is listed in
the following table. The earlier figures are those of the layout at
23f8993, extracted with the same RC setting.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - path
     - 23f8993
     - a173849
   * - rly head to Y
     - 5.70 ohm
     - 4.96 ohm
   * - rlyn head to Y_N
     - 26.25 ohm
     - 11.49 ohm
   * - load emitter to resistor head (each)
     - 6.98 ohm
     - 6.25 ohm

8 bias_mirror and the tail current it sets
==========================================

bias_mirror makes VBN for the lane. The 50 uA reference flows from VCC into
a diode-connected sg13_lv_nmos of w = 0.8 um, l = 0.5 um over five rppd of
1 x 1.27 um in series, which is a fifth of a tail slice over five of its
degeneration resistors. The reference device and its resistors sit at the
row, x and orientation of the first slice of cml_buf_x1. Its one finger is
0.8 um wide where a slice has two of 2 um, because a fifth of a two-finger
slice is no whole number of fingers. A 5 x 5 um sg13_lv_nmos with channel
and bulk on VEE held VBN in the figures of this section (section 12 gives
the capacitor that replaced it). Its size is a compromise between two figures.
The 50 uA reference alone charges VBN at power-up, together with the gates
of every slice in the row, so a larger capacitor settles later, while a
smaller one lets the row's edges move VBN further.

The figures below were printed by ``make signoff`` at f54e495, on the RC
netlists that signoff extracts. Bench bias_mirror feeds a row of eight
extracted cml_buf_x1 from one extracted bias_mirror, and its one transient
starts from zero. The slice current is read where each cell's tail node
crosses 0.6 V, averaged over a falling and a rising drain ramp of
2.5 mV/ns. The spread is the greatest less the least slice current at 0.3
and 1.2 V, over the mean at 0.6 V. The power-up settling time is counted
from the start of the 10 ns ramp of VCC and the reference, and the edge
settling time from an edge on which all eight cells switch together. Both
end when VBN stays within 1% of its settled value. The figures at each
corner are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 14 16 14

   * - corner
     - slice at 0.6 V
     - slice at 2.565 V, -40 C
     - spread, 0.3 to 1.2 V
     - power-up settling
     - edge, peak and settling
     - highest MOS voltage at 2.835 V
   * - tt, 2.7 V, 25 C
     - 249.7 uA
     - 253.7 uA
     - 25.0%
     - 31.5 ns
     - 12.6 mV, 5.6 ps
     - 0.925 V
   * - slow, 2.565 V, 125 C
     - 243.6 uA
     - 256.1 uA
     - 35.1%
     - 37.9 ns
     - 11.3 mV, 5.6 ps
     - 0.996 V
   * - fast, 2.835 V, -40 C
     - 251.3 uA
     - 251.4 uA
     - 19.7%
     - 28.0 ns
     - 13.0 mV, 5.6 ps
     - 0.858 V

The slice current holds within 3.5% of five times 50 uA over every run,
and ``make cross`` compares the tt figure, 249.7 uA, with the mirror ratio
of the two schematics times 50 uA, 250 uA, within 10%. The edge moves VBN
by up to 13.6 mV (at -40 C), which is 1.6% of it, for about 6 ps, that
is, one time step after the edge. Power-up settles 12 ns inside the 50 ns
row at the slow corner.

The compliance row misses. From a 0.3 V to a 1.2 V drain the slice
current changes by 19.7% to 35.1% against 10%, and it stands in
signoff/pending. The miss lies in the slice, not in the mirror. At a
0.3 V drain the slice's 0.1 V of degeneration leaves the device about
0.2 V of Vds, under its saturation voltage, and its output conductance
adds about 7% more from 0.6 V to 1.2 V. The currents of one slice on the
bias_mirror schematic, printed by ``python -m felane.study.slice_compliance``
at f54e495 for the drawn slice and for a 16 um by 1 um one, are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - point
     - drawn slice, 4 um by 0.5 um: 0.3, 0.6, 1.2 V
     - change
     - 16 um by 1 um, change
   * - tt, 2.7 V, 25 C
     - 208.1, 249.5, 267.6 uA
     - 23.9%
     - 14.3%
   * - tt, 2.835 V, 125 C
     - 183.4, 242.7, 263.1 uA
     - 32.9%
     - 20.1%
   * - slow, 2.835 V, 125 C
     - 182.2, 243.8, 264.3 uA
     - 33.7%
     - 20.7%
   * - fast, 2.835 V, -40 C
     - 222.0, 251.1, 269.2 uA
     - 18.8%
     - 12.7%
   * - slow, 2.565 V, -40 C
     - 223.4, 255.8, 273.0 uA
     - 19.4%
     - 12.5%

Even a slice sixteen times larger in area misses, so the row needs a slice
of another form, such as a cascode.

With VBN from bias_mirror, the tail current of cml_buf_x1 in the same run
is 1.051 mA at tt, 1.037 mA at slow and 1.064 mA at fast, and 1.038,
1.043 and 1.032 mA at 2.565 V and -40 C, all inside the 0.85 to 1.15 mA
rows. The stand-in gave 1.027 to 1.038 mA at 2.565 V and -40 C in the run
of section 7. No deck sets a nodeset any more. At -40 C the operating
points of the buffer's decks are reached through ngspice's gmin or source
stepping. The cold tt run of bench cml_buf_x1 from ``make signoff`` at
424cd1a, run again alone with ngspice, took 155 s, and 95 s with the old
nodeset added. The bias_mirror deck starts from zero and needs no operating
point.

9 Findings on the signoff benches and bias_mirror
=================================================

The findings of Design review of the felane plan, section Review of the
signoff benches and bias_mirror, are listed in the table below. The
figures behind them are given in sections 10 to 12.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 22 15

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
     - status
   * - V6
     - high
     - The edge figure printed as vbn_settle_ns was read in a 0.5 ns window that ended 0.1 ns before the run did, so it could never exceed 0.5 ns against the 50 ns row. Run on to 900 ns, each edge of the toggling row pulled VBN down 12.6 mV (1.47%), and VBN never stayed inside the 1% band.
     - vbn_settle_ns is the power-up figure alone, as its row defines it. The kick of the row is its own figure, vbn_kick_pct, the largest excursion of VBN from its settled value over several periods of a row of eight cml_buf_x1 toggling together, and the project's row bias_mirror_kick holds it under 1%. The MOS capacitor is 44.3 um2 in 14 fingers of 0.58 um, reached through many cuts (section 12).
     - Bench bias_mirror of signoff/felane.toml at tt, slow and fast and at every ``at`` point (section 12).
     - built; 0.946% at fast, the worst corner, with power-up at 47.7 ns at slow
   * - V7
     - high
     - The delay cross-check compared the RC delay with the C-only run of the same deck, so a factor of 2 in the crossing lines read 7.51 ps against 7.22 ps, a crossing on the wrong edge added 500 ps to both, and both passed within 1.0 ps. The toggle rate had no cross-check.
     - The delay is compared with a deck that felane/characterise/cross.py writes itself on the netlists of ``signoff extract``: its own replica operating point, PWL drive and two loads, the waveforms written by ``wrdata`` and the differential crossings found in Python, within 10% or 0.3 ps. The toggle rate is run again at the found rate and at 1.25 times it, and the swing over the last six of sixteen periods is read in Python against 80% of the swing of its own 1 GHz run. No ngspice measure line of the bench is used.
     - ``make cross``; tests/test_cross.py holds cases just past each band, a crossing on the wrong edge, a short run and garbled waveform files.
     - built
   * - V8
     - medium
     - The swing check accepted 180.7 mV to 321.3 mV and the slice check 225 uA to 275 uA, which contain the 200 mV to 320 mV and 225 uA to 275 uA rows, so a figure that its row passed could not fail them. The hand swing was 20% under the settled swing (200.8 mV against 250.6 mV).
     - The bench prints the settled swing, held by the project's row cml_buf_x1_swing_settled, and ``make cross`` compares it within 10% with I (R_L + R_wire + r_E) + VT ln((I + I_bl) / I_bl), where R_L counts the rppd heads, R_wire is read from the extracted netlist between the load emitter and the pin, and r_E is the kit's emitter resistance RE of npn13G2. The slice current is held within 3% of the mirror ratio times 50 uA, the compliance figure within 15% of the slice study on the schematic, and the power-up time within 25% of a charge estimate. A unit test holds every band of ``make cross`` clear of the rows on its figure.
     - ``make cross`` (section 13); test_no_band_holds_its_rows in tests/test_cross.py.
     - built
   * - V9
     - high
     - The level-margin rows had no ``at``, so they were judged at the corners' own temperatures only. At fast, 2.565 V and -40 C the low margin was 17.5 mV against 25 mV, and at slow, 2.565 V and -40 C the high margin read -11.9 mV only because the bound took the slow corner's 125 C vbe at -40 C.
     - Rows cml_buf_x1_low_margin_cold and cml_buf_x1_high_margin_cold hold both margins at 2.565 V and -40 C. The deck takes each bound from the replica alone where the replica lies 30 mV or more from the corner's vbe, which happens only away from the corner's own temperature, and from the tighter of the two at the corner's temperature. cml_buf_x1 is resized for the cold low level (section 10).
     - Bench cml_buf_x1 at tt, slow and fast and at 2.565 V and -40 C.
     - built; the least low margin is 37.5 mV, at fast, 2.565 V and -40 C
   * - V10
     - medium
     - The late-reference stress deck ran with a 20 ps largest step against 8 ps edges. Forward Vbc read 0.377 V against 0.360 V at 1 ps and 0.4 ps, and the Vce peak 0.922 V against 0.948 V, so the pending value and any resizing aimed at the wrong number.
     - Every stress and bias-off transient steps at 1 ps or less, and the stress script refuses a search that follows a coarser transient.
     - Benches cml_buf_x1_stress and bias_mirror; test_search_after_coarse_transient_fails in tests/test_stress.py.
     - built
   * - C1
     - medium
     - No single slice of sg13_lv_nmos or sg13_hv_nmos from 4 x 0.5 um to 32 x 4 um, with or without degeneration, meets the compliance row of 10% from a 0.3 V to a 1.2 V drain, and every form exceeds 14% at slow and 125 C.
     - The row stands in signoff/pending with the sweep of section 11 until a slice of another form meets it. The tail rows hold the current at every operating point.
     - ``python -m felane.study.slice_compliance --sweep``.
     - open, listed in signoff/pending

10 The buffer resized for forward Vbc and the cold low level
============================================================

Two rows of cml_buf_x1 missed after the stress step and the cold margins
were set right: forward Vbc reached 0.360 V at slow, 2.835 V and 125 C in
the late-reference deck, where an unloaded buffer is driven at fanout 1,
and the low margin was 17.5 mV at fast, 2.565 V and -40 C. Forward Vbc of
the switching pair is about the settled swing of the cell that drives it
plus the overshoot of its active-inductor loads on each edge. The low
margin grows with the drop across the load and the settled swing with it,
so the repair takes the overshoot down and moves the low level down at
the same swing. The sizes before and after are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - device
     - before
     - after
   * - rfy, rfyn (Rf, rppd)
     - 0.5 um by 0.7 um, about 495 ohm
     - 1.2 um by 0.7 um, about 208 ohm
   * - rly, rlyn (RL, rppd)
     - 2 um by 0.68 um, 122.9 ohm
     - 2 um by 0.78 um, 135.8 ohm
   * - rby, rbyn, rtb (bleeds, rhigh)
     - 0.5 um by 7 um, 23.0 kohm at 27 C
     - 0.5 um by 5 um, 16.5 kohm at 27 C

The kit's rppd needs l of at least 0.5 um, so Rf is made wider, not
shorter. A wider Rf lowers the peaking of the load, which took forward Vbc
at slow, 2.835 V and 125 C from 0.360 V to 0.324 V (Rf of 1 um, device
sizes edited in the extracted netlist of 2286ebc) and left the settled
levels as they were. A longer RL raises the low margin by about 1.3 mV for
each 0.01 um, and the swing with it. A larger bleed lowers the low level
at the same swing, because it takes VT ln((I + I_bl) / I_bl) down and
adds its own drop across RL. The three bleeds stay equal, so their
implants still merge, and the tail bleed of F3 is 0.5 um by 5 um as well,
which lowers mos_off_v. The bleeds now carry about 0.11 mA a side at tt,
against about 0.08 mA before, and the tail bleed 0.059 mA against 0.043 mA,
so the supply current at tt rises by about 0.08 mA, or 6%.

The figures before and after are listed in the following table. Before
is ``signoff run signoff/felane.toml`` at 2286ebc, whose stress decks
stepped at up to 20 ps, with forward Vbc and the Vce peak taken from the
same deck at 1 ps on the same netlist. After is ``signoff run
signoff/felane.toml`` at ae93178, with every stress transient at 1 ps.
Each cell gives the least or the greatest value over the corners and
``at`` points that its row covers.

.. list-table::
   :header-rows: 1
   :widths: 34 30 30

   * - figure
     - before
     - after
   * - least low margin
     - 17.5 mV (fast, 2.565 V, -40 C)
     - 37.5 mV (fast, 2.565 V, -40 C)
   * - least high margin
     - 72.3 mV (fast)
     - 58.8 mV (fast)
   * - greatest swing
     - 304.5 mV (slow)
     - 302.1 mV (slow)
   * - least swing
     - 257.7 mV (fast, 2.565 V, -40 C)
     - 240.9 mV (fast, 2.565 V, -40 C)
   * - settled swing at tt, Y and Y_N
     - 250.6 mV, 256.1 mV (f31f484)
     - 258.3 mV, 264.0 mV
   * - greatest forward Vbc, 1 ps step
     - 0.360 V (slow, 125 C)
     - 0.331 V (slow, 125 C)
   * - greatest Vce peak
     - 0.948 V (slow, 125 C)
     - 1.069 V (slow, -40 C)
   * - greatest mos_off_v
     - 1.461 V (slow, 125 C)
     - 1.432 V (tt, 125 C)
   * - delay at tt, rising and falling
     - 3.67 ps, 3.75 ps
     - 3.85 ps, 3.94 ps
   * - delay at slow
     - 4.83 ps, 4.93 ps
     - 5.05 ps, 5.17 ps
   * - delay at fast
     - 2.80 ps, 2.89 ps
     - 2.97 ps, 3.07 ps
   * - toggle rate at tt, slow and fast
     - 38.7, 28.0, 50.8 GHz
     - 37.7, 25.8, 50.8 GHz

The repair costs 0.17 ps to 0.24 ps of delay (about 5%) and 2.2 GHz of
toggle rate at slow, where the less peaked load settles later. At tt the
toggle rate is one bisection step lower and at fast it is unchanged. A run
at 51c06e6, before the capacitor of section 12, read 38.7 GHz at tt and
52.2 GHz at fast, so those two differ by the search's step of 2.7%. The
tail current is unchanged (1.030 mA to 1.061 mA over every point). Every row of cml_buf_x1 now passes at every corner and
``at`` point, and the pending row of forward Vbc is removed. The Vce peak
before is that of the 1 ps probe at slow and 125 C only, so it does not
show the cold peak, which the 1 ps runs after read at -40 C. The current
check, layout, LEF and routed block were rebuilt with the new sizes, and
signoff's drc, abutment, lvs, pex, lef, original and routed checks pass.

11 Slice forms against the compliance row
=========================================

The compliance row holds the change of one tail slice's current from a
0.3 V to a 1.2 V drain, over its current at 0.6 V, to 10%. The slice study
hangs one slice from the bias_mirror schematic, with the reference device
of the same kind scaled to a fifth of its width at its length, and solves
it at the five points of the study: tt at 2.7 V and 25 C, tt and slow at
2.835 V and 125 C, fast at 2.835 V and -40 C and slow at 2.565 V and
-40 C. ``.venv/bin/python -m felane.study.slice_compliance --sweep`` at
8e58011 ran 64 forms, sg13_lv_nmos and sg13_hv_nmos, widths of 4 to 32 um
and lengths of 0.5 to 4 um, each with the drawn degeneration (rppd 1 x
1.27 um, about 0.1 V at 0.25 mA) and without, with fingers of at most
2 um. The greatest change over the five points and the change at slow,
2.835 V and 125 C are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - slice form
     - greatest change over the five points
     - change at slow, 2.835 V, 125 C
   * - sg13_lv_nmos 4 x 0.5 um, 2 fingers, rppd 1 x 1.27 um
     - 33.7%
     - 33.7%
   * - sg13_lv_nmos 4 x 0.5 um, 2 fingers, no rppd
     - 28.0%
     - 28.0%
   * - sg13_lv_nmos 4 x 1 um, 2 fingers, rppd 1 x 1.27 um
     - 48.0%
     - 48.0%
   * - sg13_lv_nmos 4 x 1 um, 2 fingers, no rppd
     - 39.9%
     - 39.9%
   * - sg13_lv_nmos 4 x 2 um, 2 fingers, rppd 1 x 1.27 um
     - 73.7%
     - 73.7%
   * - sg13_lv_nmos 4 x 2 um, 2 fingers, no rppd
     - 63.9%
     - 63.9%
   * - sg13_lv_nmos 4 x 4 um, 2 fingers, rppd 1 x 1.27 um
     - 110.1%
     - 110.1%
   * - sg13_lv_nmos 4 x 4 um, 2 fingers, no rppd
     - 103.4%
     - 103.4%
   * - sg13_lv_nmos 8 x 0.5 um, 4 fingers, rppd 1 x 1.27 um
     - 23.4%
     - 23.4%
   * - sg13_lv_nmos 8 x 0.5 um, 4 fingers, no rppd
     - 22.9%
     - 22.3%
   * - sg13_lv_nmos 8 x 1 um, 4 fingers, rppd 1 x 1.27 um
     - 31.8%
     - 31.8%
   * - sg13_lv_nmos 8 x 1 um, 4 fingers, no rppd
     - 24.8%
     - 24.8%
   * - sg13_lv_nmos 8 x 2 um, 4 fingers, rppd 1 x 1.27 um
     - 46.8%
     - 46.8%
   * - sg13_lv_nmos 8 x 2 um, 4 fingers, no rppd
     - 38.4%
     - 38.4%
   * - sg13_lv_nmos 8 x 4 um, 4 fingers, rppd 1 x 1.27 um
     - 73.0%
     - 73.0%
   * - sg13_lv_nmos 8 x 4 um, 4 fingers, no rppd
     - 63.0%
     - 63.0%
   * - sg13_lv_nmos 16 x 0.5 um, 8 fingers, rppd 1 x 1.27 um
     - 18.4%
     - 18.4%
   * - sg13_lv_nmos 16 x 0.5 um, 8 fingers, no rppd
     - 29.6%
     - 24.4%
   * - sg13_lv_nmos 16 x 1 um, 8 fingers, rppd 1 x 1.27 um
     - 20.7%
     - 20.7%
   * - sg13_lv_nmos 16 x 1 um, 8 fingers, no rppd
     - 19.8%
     - 18.0%
   * - sg13_lv_nmos 16 x 2 um, 8 fingers, rppd 1 x 1.27 um
     - 30.1%
     - 30.1%
   * - sg13_lv_nmos 16 x 2 um, 8 fingers, no rppd
     - 22.5%
     - 22.5%
   * - sg13_lv_nmos 16 x 4 um, 8 fingers, rppd 1 x 1.27 um
     - 45.5%
     - 45.5%
   * - sg13_lv_nmos 16 x 4 um, 8 fingers, no rppd
     - 36.8%
     - 36.8%
   * - sg13_lv_nmos 32 x 0.5 um, 16 fingers, rppd 1 x 1.27 um
     - 18.6%
     - 18.5%
   * - sg13_lv_nmos 32 x 0.5 um, 16 fingers, no rppd
     - 41.4%
     - 32.3%
   * - sg13_lv_nmos 32 x 1 um, 16 fingers, rppd 1 x 1.27 um
     - 15.1%
     - 15.1%
   * - sg13_lv_nmos 32 x 1 um, 16 fingers, no rppd
     - 27.1%
     - 20.0%
   * - sg13_lv_nmos 32 x 2 um, 16 fingers, rppd 1 x 1.27 um
     - 18.4%
     - 18.4%
   * - sg13_lv_nmos 32 x 2 um, 16 fingers, no rppd
     - 17.1%
     - 14.7%
   * - sg13_lv_nmos 32 x 4 um, 16 fingers, rppd 1 x 1.27 um
     - 28.2%
     - 28.2%
   * - sg13_lv_nmos 32 x 4 um, 16 fingers, no rppd
     - 20.2%
     - 20.2%
   * - sg13_hv_nmos 4 x 0.5 um, 2 fingers, rppd 1 x 1.27 um
     - 47.2%
     - 47.2%
   * - sg13_hv_nmos 4 x 0.5 um, 2 fingers, no rppd
     - 41.2%
     - 41.2%
   * - sg13_hv_nmos 4 x 1 um, 2 fingers, rppd 1 x 1.27 um
     - 67.1%
     - 67.1%
   * - sg13_hv_nmos 4 x 1 um, 2 fingers, no rppd
     - 59.6%
     - 59.6%
   * - sg13_hv_nmos 4 x 2 um, 2 fingers, rppd 1 x 1.27 um
     - 97.5%
     - 97.5%
   * - sg13_hv_nmos 4 x 2 um, 2 fingers, no rppd
     - 90.6%
     - 90.6%
   * - sg13_hv_nmos 4 x 4 um, 2 fingers, rppd 1 x 1.27 um
     - 124.9%
     - 124.9%
   * - sg13_hv_nmos 4 x 4 um, 2 fingers, no rppd
     - 122.1%
     - 122.1%
   * - sg13_hv_nmos 8 x 0.5 um, 4 fingers, rppd 1 x 1.27 um
     - 33.0%
     - 33.0%
   * - sg13_hv_nmos 8 x 0.5 um, 4 fingers, no rppd
     - 29.1%
     - 29.1%
   * - sg13_hv_nmos 8 x 1 um, 4 fingers, rppd 1 x 1.27 um
     - 46.7%
     - 46.7%
   * - sg13_hv_nmos 8 x 1 um, 4 fingers, no rppd
     - 39.6%
     - 39.6%
   * - sg13_hv_nmos 8 x 2 um, 4 fingers, rppd 1 x 1.27 um
     - 69.5%
     - 69.5%
   * - sg13_hv_nmos 8 x 2 um, 4 fingers, no rppd
     - 60.9%
     - 60.9%
   * - sg13_hv_nmos 8 x 4 um, 4 fingers, rppd 1 x 1.27 um
     - 100.3%
     - 100.3%
   * - sg13_hv_nmos 8 x 4 um, 4 fingers, no rppd
     - 93.6%
     - 93.6%
   * - sg13_hv_nmos 16 x 0.5 um, 8 fingers, rppd 1 x 1.27 um
     - 23.1%
     - 23.1%
   * - sg13_hv_nmos 16 x 0.5 um, 8 fingers, no rppd
     - 22.4%
     - 22.4%
   * - sg13_hv_nmos 16 x 1 um, 8 fingers, rppd 1 x 1.27 um
     - 31.8%
     - 31.8%
   * - sg13_hv_nmos 16 x 1 um, 8 fingers, no rppd
     - 25.7%
     - 25.7%
   * - sg13_hv_nmos 16 x 2 um, 8 fingers, rppd 1 x 1.27 um
     - 46.2%
     - 46.2%
   * - sg13_hv_nmos 16 x 2 um, 8 fingers, no rppd
     - 37.7%
     - 37.7%
   * - sg13_hv_nmos 16 x 4 um, 8 fingers, rppd 1 x 1.27 um
     - 69.9%
     - 69.9%
   * - sg13_hv_nmos 16 x 4 um, 8 fingers, no rppd
     - 60.7%
     - 60.7%
   * - sg13_hv_nmos 32 x 0.5 um, 16 fingers, rppd 1 x 1.27 um
     - 16.9%
     - 16.9%
   * - sg13_hv_nmos 32 x 0.5 um, 16 fingers, no rppd
     - 21.4%
     - 19.9%
   * - sg13_hv_nmos 32 x 1 um, 16 fingers, rppd 1 x 1.27 um
     - 20.7%
     - 20.7%
   * - sg13_hv_nmos 32 x 1 um, 16 fingers, no rppd
     - 16.7%
     - 16.7%
   * - sg13_hv_nmos 32 x 2 um, 16 fingers, rppd 1 x 1.27 um
     - 29.7%
     - 29.7%
   * - sg13_hv_nmos 32 x 2 um, 16 fingers, no rppd
     - 21.4%
     - 21.4%
   * - sg13_hv_nmos 32 x 4 um, 16 fingers, rppd 1 x 1.27 um
     - 45.3%
     - 45.3%
   * - sg13_hv_nmos 32 x 4 um, 16 fingers, no rppd
     - 36.2%
     - 36.2%

No form meets the row. The best over the five points is sg13_lv_nmos
32 x 1 um in 16 fingers with the drawn degeneration, at 13.3% to 15.1%,
and the least at slow and 125 C is 14.7% (sg13_lv_nmos 32 x 2 um without
degeneration). The one figure under 10% in the sweep is 9.3%, of
sg13_hv_nmos 32 x 2 um without degeneration at fast and -40 C. The review
named sg13_lv_nmos 32 x 2 um with degeneration as the best form, at
10.3% to 18.4%, which the sweep repeats, so its worst point reads 18.4%. Where the loss falls also differs by form. For that form
at slow and 125 C, 13.6% lies between the 0.3 V and the 0.6 V drain and
4.9% above, while for the two best forms it splits about evenly (8.2% and
6.9%, 7.9% and 6.9%). The row stands in signoff/pending with this sweep
as its reason, and the drawn slice stays, because a larger single slice
does not meet it either and costs area and gate capacitance on VBN.

12 VBN's kick and the MOS capacitor
===================================

When the row of eight cml_buf_x1 switches together, each edge dips every
tail node for a few picoseconds and pulls VBN down through the slices'
gate-drain capacitance. The second deck of bench bias_mirror
(``benches/bias_mirror_kick.sp``) starts the row from its operating point
and toggles it at 1 GHz for five periods at a 1 ps step, and vbn_kick_pct
is the largest excursion of VBN from its value before the first edge, in
percent of it. The kick is a pulse about 5 ps wide, so the 5 x 5 um
capacitor, reached through about 37 ohm on the VBN side and 30 ohm on the
VEE side of single cuts, did not hold it, and making it longer behind the
same cuts gained nothing (2.05% at 25 um2, 2.01% at 75 um2 on the worst
point). The capacitor is now 14 fingers of 0.58 um (w = 76.44 um in all,
44.3 um2 of gate) whose gate reaches VBN through 36 poly contacts and 14
Via1 and Via2 columns, and whose channel reaches VEE through 14 Metal2
columns, about 2.2 ohm and 1.4 ohm. The cell keeps its 14.40 x 30.24 um
outline.

A larger capacitor holds the kick better and slows power-up, because the
50 uA reference alone charges it. The capacitors tried, each with the
worst corner of the kick, the worst ``at`` point of the kick and the power-up
time at slow, are listed in the following table. The figures come from
bench bias_mirror with ``signoff sim`` on each size.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - capacitor
     - kick, worst corner
     - kick, worst point
     - power-up at slow
   * - 5 x 5 um, single cuts, 25 um2
     - 1.985%
     - 2.053%
     - 38.2 ns
   * - fingers, 40.9 um2
     - 0.974%
     - 1.012%
     - 46.1 ns
   * - fingers, 44.3 um2, drawn
     - 0.946%
     - 0.983%
     - 47.7 ns
   * - fingers, 47.8 um2
     - 0.923%
     - 0.958%
     - 49.3 ns
   * - fingers, 54.6 um2
     - 0.883%
     - 0.915%
     - 52.5 ns

The drawn size leaves 5.4% of the kick row and 4.6% of the 50 ns power-up
row. Even with no access resistance, 47.8 um2 reaches only 0.82%, so no
size gives much more margin on both. ``signoff run signoff/felane.toml`` at
ae93178 gives a kick of 0.780% at tt, 0.613% at slow and 0.946% at fast,
and power-up in 39.5 ns at tt, 47.7 ns at slow and 35.0 ns at fast. The
worst ``at`` point of the kick is 0.983%, at fast, 2.565 V and -40 C, which
the row does not judge. At fast and -40 C the long deck run on to five
periods with its step held to 1 ps read 0.952% against 0.946% from the
kick deck, while its usual 2 ns step read 0.855%, about 10% low. VBN
does not drift from edge to edge, and the first period's edges pull
hardest.

The kit's MOS model does not model how quickly the capacitor's channel
follows a 5 ps edge, so a long-channel capacitor would look better in
simulation than in silicon. The fingers are kept at 0.58 um for that
reason, and this part of the kick is not covered by any run.

The kick deck uses ngspice's KLU solver, which runs it about three times
faster with the same figures to five digits, and ``rshunt=1e12``, without
which KLU found no operating point at the slow corner. The operating point
needs gmin stepping, and source stepping at fast, 2.565 V and -40 C. The
power-up figure is now read against VBN at 150 ns to 160 ns, because with
the larger capacitor VBN still lay 0.3% under its final value at 60 ns.
The gate leakage of the capacitor at fast and 125 C is 20.3 nA, against
50 uA of reference.

13 Cross-checks
===============

The cross-checks of ``make cross`` after ``signoff run signoff/felane.toml``
at ae93178 are listed in the following table. Each compares one figure of
signoff's spec/values.csv with a second figure that shares none of its
measurement lines, in a band narrower than any row on that figure. The
delay and the toggle rate come from decks that felane/characterise/cross.py
writes on the netlists of ``signoff extract``, and their waveforms are read
in Python. The hand values take every size from the committed schematics,
the wire resistance and capacitance from the extracted netlists, r_E from
the kit's RE of npn13G2 and Cox from its TOXO, and V_VBN from an operating
point of the bias_mirror schematic.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 42

   * - check
     - signoff figure
     - against
     - band
   * - cml_buf_x1_delay (tt)
     - 3.85 ps, 3.94 ps
     - 3.85 ps, 3.91 ps
     - rising and falling within 10% or 0.3 ps of the independent deck
   * - cml_buf_x1_toggle (tt)
     - 37.7 GHz
     - 81.0% and 70.1%
     - Y reaches at least 80% of its 1 GHz swing at the found rate and less at 1.25 times it
   * - cml_buf_x1_swing_settled (tt)
     - 258.3 mV, 264.0 mV
     - 246.4 mV, 253.3 mV
     - within 10% of I (R_L + R_wire + r_E) + VT ln((I + I_bl) / I_bl)
   * - cml_buf_x1_tail (tt)
     - 1.049 mA
     - 1.000 mA
     - within 10% of the slices times the mirror ratio times 50 uA
   * - cml_buf_x1_mos_bias_off_tail (fast, 2.835 V, 125 C)
     - 1.423 V
     - 1.416 V
     - within 30 mV of the schematic's tail node
   * - bias_mirror_slice (tt)
     - 249.2 uA
     - 250.0 uA
     - within 3% of the mirror ratio times 50 uA
   * - bias_mirror_compliance (tt)
     - 25.07%
     - 23.85%
     - within 15% of the slice study on the schematic
   * - bias_mirror_startup (tt)
     - 39.5 ns
     - 40.5 ns
     - within 25% of C_VBN V_VBN / I_ref plus the 10 ns ramp
   * - lane_tap_decoupling (tt)
     - 0.368 pF
     - 0.361 pF
     - within 5% of the MIM's area and edge capacitance

The checks were also run on a copy of spec/values.csv in which each
figure was moved to a value that its row still passes (the delay doubled,
30 GHz of toggle rate, the swing times 1.15, 240 uA of slice current, 9.5%
of compliance, 48 ns of power-up), and each of those six checks missed.

14 cml_buf_x2
=============

cml_buf_x2 is the 2 mA buffer of the felane architecture, section 5: eight
tail slices, one Nx = 1 npn13G2 a branch in the pair and in the
active-inductor loads, and the tail bleed of cml_buf_x1. Its devices are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - element
     - device
     - value
   * - tail
     - eight sg13_lv_nmos w = 4 um, l = 0.5 um, one finger, each over
       rppd 1 x 1.27 um
     - 0.25 mA a slice, 2.0 mA
   * - switching pair, loads
     - npn13G2 Nx = 1, 0.07 x 0.9 um
     -
   * - RL
     - rppd 4.3 x 0.5 um
     - about 46 ohm
   * - Rf
     - rppd 6 x 0.5 um
     - about 35 ohm
   * - output bleeds, tail bleed
     - rhigh 0.5 x 3.5 um
     - about 0.15 mA a side at tt

14.1 Sizing
-----------

The architecture names Rf about 300 ohm and a 0.1 mA bleed. Both were
changed on the RC netlist, because three rows leave cml_buf_x2 a window of
about 15 mV: the peak-to-peak swing at slow, 2.565 V and -40 C (320 mV),
the settled low margin at fast, 2.565 V and -40 C (25 mV), and the forward
Vbc of a driven twin at slow, 2.835 V and -40 C (0.35 V). At 2 mA the loads
peak, and the peak adds 10 to 45 mV to the settled swing. The sizes were
chosen from runs of the deck of bench cml_buf_x2 (without its toggle
search) and of the stress deck on the netlists that ``signoff extract``
wrote at 71595db (the first three rows) and at 3383fd8 (the rest), with the
feed, load and bleed sizes changed in the netlist. The row of 3383fd8's own
sizes comes from ``signoff sim`` on that commit. Those runs are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 19 19 20

   * - Rf
     - RL
     - bleed
     - peak swing, slow, -40 C
     - low margin, fast, -40 C
     - forward Vbc, slow, -40 C
   * - 133 ohm
     - 3.75 um
     - 5 um
     - 334.7 mV (slow, 125 C)
     - 42.1 mV
     - not run
   * - 66 ohm
     - 4.2 um
     - 5 um
     - 316.2 mV
     - not run
     - not run
   * - 35 ohm
     - 4.2 um
     - 5 um
     - 310.5 mV
     - 30.3 mV
     - not run
   * - 35 ohm
     - 4.1 um
     - 5 um
     - 312.0 mV
     - 32.1 mV
     - 0.351 V
   * - 35 ohm
     - 4.1 um
     - 3.5 um
     - 306.0 mV
     - 37.0 mV
     - 0.348 V
   * - 35 ohm
     - 4.3 um
     - 3.5 um
     - 301.1 mV
     - 32.2 mV
     - 0.341 V

The peak follows Rf, and at 35 ohm the load is close to a plain emitter
follower, which left the fanout-2 delay at tt at 3.1 ps in these runs. The forward Vbc of a twin is set on the
edges, where the driver's high overshoots and the twin's low undershoots,
and it moves less with RL than the two level rows do. The larger bleed
lowers the high level, so it lowers the forward Vbc and the peak swing
while it raises the low margin, at about 0.1 mA more supply current than a
0.1 mA bleed. The 3.5 um bleed is drawn for the tail as well, so the three
heads stay aligned.

14.2 Layout and output wiring
-----------------------------

The eight slices stand in one row at a 1.44 um pitch, each drain on a
Metal2 track and each source over its own degeneration resistor, whose
row runs at 1.36 um so that neighbouring implants merge. The two HBT
columns sit 6.385 um and 10.885 um from the left edge, so the Y and Y_N
pin tracks (17 and 19) lie between the two collectors. Each output is one
eight-track Metal2 strap, 3.7 um long, from its pair collector straight up
to its load resistor, with the pin inside the strap. The bleeds stand
beside the pair, and the feed resistors above the loads. Every 2 mA path
passes the current check by construction (``make layout``, report
build/current/cml_buf_x2.txt). The closest are the seven Via1 cuts at each
head of the load resistors, 2.60 mA against 2.80 mA at fast and 125 C, and
the two Via1 cuts of the bleeds' VEE drop, 0.75 mA against 0.80 mA.

The output wiring of the extracted cml_buf_x2 is given in the following
table, with cml_buf_x1 beside it because the schematic study was matched to
it. The capacitance is the sum of the extracted capacitors from every piece
of the output net to other nets, and the resistances are the extracted
wires from the load rppd to the pin and from the load npn13G2's emitter to
the rppd (``.venv/bin/python -m felane.study.buffer_ring --extracted
build/characterise/extracted --corners tt slow --work
build/study/buffer_ring`` at 0b3e806).

.. list-table::
   :header-rows: 1
   :widths: 22 16 18 16 16 12

   * - output
     - wire capacitance
     - to the other output
     - load to pin
     - emitter to load
     - goal
   * - cml_buf_x2 Y
     - 3.67 fF
     - 1.01 fF
     - 2.70 ohm
     - 4.02 ohm
     - 7.5 fF, about 5 ohm
   * - cml_buf_x2 Y_N
     - 3.69 fF
     - 1.01 fF
     - 2.69 ohm
     - 4.01 ohm
     - 7.5 fF, about 5 ohm
   * - cml_buf_x1 Y
     - 3.27 fF
     - 1.21 fF
     - 4.95 ohm
     - 6.25 ohm
     -
   * - cml_buf_x1 Y_N
     - 3.52 fF
     - 1.21 fF
     - 11.49 ohm
     - 6.25 ohm
     -

The extracted sum of cml_buf_x1 (3.3 to 3.5 fF) is about half of the 6 fF
by which the study matched its ring, so the study's 7.5 fF holds more than
the wiring alone. Magic extracts no wire resistance at npn13G2 terminals,
so the figures leave out the collector and emitter strips of the PCells.

14.3 Sign-off figures
---------------------

The figures of benches cml_buf_x2 and cml_buf_x2_stress in
``signoff run signoff/felane.toml`` at 69b9eb5 (SIGNOFF OPEN, every
cml_buf_x2 row met) are listed in the following table. Where two values
are given they are those of Y and Y_N, or of the rising and falling edge.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - figure
     - tt
     - slow
     - fast
     - row
   * - swing
     - 292.7 mV, 283.3 mV
     - 296.2 mV, 294.0 mV
     - 273.6 mV, 262.6 mV
     - 200 to 320 mV
   * - swing at 2.565 V, -40 C
     - 287.4 mV, 277.3 mV
     - 301.1 mV, 292.6 mV
     - 269.1 mV, 257.9 mV
     - 200 to 320 mV
   * - settled swing
     - 263.8 mV, 261.1 mV
     - 287.3 mV, 286.1 mV
     - 230.8 mV, 227.9 mV
     - 200 to 320 mV
   * - tail
     - 2.167 mA, 2.168 mA
     - 2.126 mA, 2.128 mA
     - 2.197 mA, 2.199 mA
     - 1.7 to 2.3 mA
   * - least low margin, at 2.565 V and -40 C
     - 54.4 mV, 46.9 mV
     - 66.8 mV, 62.6 mV
     - 41.3 mV, 32.3 mV
     - 25 mV
   * - least high margin, at 2.565 V and -40 C
     - 86.1 mV, 85.5 mV
     - 97.8 mV, 97.9 mV
     - 61.9 mV, 66.5 mV
     - 25 mV
   * - delay, fanout 2
     - 3.03 ps, 3.08 ps
     - 4.00 ps, 4.06 ps
     - 2.27 ps, 2.34 ps
     - 20 ps (goal 8 ps)
   * - toggle rate
     - 48.1 GHz
     - 35.7 GHz
     - 66.5 GHz
     - 20 GHz (goal 70 GHz)

The toggle rate misses the 70 GHz goal at every corner. The highest device
voltages at 2.835 V, over -40 C and 125 C, are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - figure
     - tt
     - slow
     - fast
     - row
   * - Vce peak
     - 1.070 V
     - 1.098 V
     - 1.041 V
     - 1.6 V
   * - Vce at the operating point
     - 0.991 V
     - 1.029 V
     - 0.962 V
     - 1.4 V
   * - reverse Vbe
     - 0.013 V
     - 0.016 V
     - 0.010 V
     - 0.9 V
   * - forward Vbc
     - 0.312 V
     - 0.341 V
     - 0.286 V
     - 0.35 V
   * - mos_max_v
     - 1.123 V
     - 1.077 V
     - 1.157 V
     - 1.5 V
   * - mos_off_v
     - 1.415 V
     - 1.411 V
     - 1.409 V
     - 1.5 V (1.475 V)

The highest forward Vbc, 0.341 V at slow and -40 C, is that of a twin
driven by cml_buf_x2 in the normal-operation deck, on an edge.

signoff's logic and liberty checks pass cml_buf_x2 at tt, slow and fast,
and its arcs check passes every item but the slow capacitance of A and
A_N, where its charge over swing reads 5.0 to 5.6 fF against 12.55 fF and
12.25 fF in the Liberty file. That is the reading of cml_buf_x1's slow
items, which counts the settled base current (14.0 uA at slow, against
cml_buf_x1's 5.2 uA), and both items stand in the pending list with a
``tool:`` reason. The stand-in check of ``make cross`` at 69b9eb5 gives a
mean small-signal capacitance of 12.32 fF along the swing at slow, 1.8%
from the Liberty figure of A.

14.4 Ring and fanout
--------------------

A ring of four extracted cml_buf_x2 with crossed feedback, each on the RC
netlist and biased from the extracted bias_mirror with its 50 uA
reference, was run at tt and slow by the command of section 14.2 at
0b3e806. The ring is started by ``.ic`` and run for 2.5 ns at a 0.25 ps
step, and its stage delay is the period over eight, averaged over 24
periods after 0.5 ns. The stage delays are listed in the following table
beside the schematic study's.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 22 16

   * - figure
     - tt
     - slow
     - schematic study
     - goal
   * - ring stage
     - 2.365 ps
     - 3.198 ps
     - 2.52 ps, 3.38 ps
     - 2.4 ps
   * - ring swing, least output
     - 266.7 mV
     - 273.8 mV
     -
     -

The ring stage meets the 2.4 ps goal at tt by 0.035 ps. At tt it lies 1.7%
from the middle-stage delay of an open chain of five cml_buf_x2 driven by
an 8 ps ramp (2.406 ps). The chain is read at the 50% crossings of the
input and output differences by ngspice's measure lines and shares no
measurement code with the ring, and the run fails outside 10%.

The fanout delays of the same command come from one run at each corner,
in which one 1 GHz L1 drive from a replica npn13G2 at 1 mA, with straight
8 ps ramps, feeds cml_buf_x2 loaded by four cml_buf_x1 inputs and
cml_buf_x1 loaded by two, each cell on a bias_mirror of its own. The delay
runs from the 50% crossing of the input difference to the 50% crossing of
the output difference, taken midway between its settled levels, so it
differs slightly from bench cml_buf_x1's delay_ps, which is read at zero.
The delays are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 28 24 24

   * - cell
     - load
     - tt, rise and fall
     - slow, rise and fall
   * - cml_buf_x2
     - four cml_buf_x1 inputs
     - 3.969 ps, 3.552 ps
     - 5.124 ps, 4.783 ps
   * - cml_buf_x1
     - two cml_buf_x1 inputs
     - 3.994 ps, 3.753 ps
     - 5.206 ps, 4.977 ps

cml_buf_x2 drives twice the load of cml_buf_x1 at the same delay.

15 hbt_latch
============

hbt_latch is the plain two-level latch of the felane architecture,
section 5: D and Q at L0, CK at L1, a data pair and a storage pair stacked
on the clock pair, resistor loads and four tail slices. It is transparent
while CK is high. Its devices are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - element
     - device
     - value
   * - tail
     - four sg13_lv_nmos w = 4 um, l = 0.5 um, two fingers, each over
       rppd 1 x 1.27 um, two on each half of the tail
     - 0.25 mA a slice, 1.0 mA
   * - data, storage and clock pairs
     - npn13G2 Nx = 1, 0.07 x 0.9 um
     -
   * - RL
     - rppd 2 x 1.5 um
     - about 230 ohm
   * - rtc, between the two tail halves
     - rppd 2 x 1.6 um
     - about 240 ohm
   * - tail bleed
     - rhigh 0.5 x 5 um
     - about 0.06 mA at tt

15.1 Clock pair degeneration
----------------------------

In the first drawn latch both clock emitters sat on one tail node and the
loads were rppd 2 x 1.6 um. Its settled swing met the row (270 mV at tt),
but the peak-to-peak swing of bench hbt_latch read 371 mV at tt, 403 mV at
slow and 353 mV at fast against 320 mV (``signoff sim`` at a75bedb, on the
layout of 63643a9). While the latch is open, its storage pair carries no
current and their common emitter node floats up to about 2.04 V at tt,
0.24 V above its value in hold. When CK falls, the clock pair pulls that
node down so fast that it passes its settled value by 0.17 V, and both
storage devices conduct at once. The high output dipped by 150 mV and the
low one fell 47 mV under its level. At the opening edge the released node
rose and kicked the output through the base-emitter capacitance, 56 mV
over VCC. Slower clock edges helped little (336 mV at tt with 16 ps
edges), and a 50 uA bleed on each emitter node raised the swing.

Degenerating the clock pair slows the tail's handover between the pairs.
The runs that chose it used the same bench deck on the extracted netlist
of 63643a9 with resistors written into the netlist, one in series with
each clock emitter. They are listed in the following table, with the
drawn result beside them. The high margin is the least settled high above
the L0 lowest-1 bound, in hold at slow.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - clock pair
     - peak swing, tt
     - peak swing, slow
     - peak swing, fast
     - high margin, slow
   * - one tail node, RL 1.6 um
     - 373.9 mV
     - 400.5 mV
     - 348.8 mV
     - 44.4 mV
   * - 120 ohm an emitter, RL 1.6 um
     - 301.3 mV
     - 320.7 mV
     - 279.7 mV
     - 28.2 mV
   * - 150 ohm an emitter, RL 1.6 um
     - 281.0 mV
     - 301.1 mV
     - 261.8 mV
     - 19.3 mV
   * - 120 ohm an emitter, RL 1.5 um
     - 284.3 mV
     - 304.0 mV
     - 266.0 mV
     - 29.0 mV
   * - drawn: rtc 240 ohm, RL 1.5 um (``signoff run`` at 9ac9c5e)
     - 284.0 mV
     - 292.2 mV
     - 265.7 mV
     - 19.2 mV

The drawn cell splits the tail in two halves, each with two slices and one
clock emitter, joined by rtc. With the pair fully switched, half the tail
crosses rtc, so it acts as 120 ohm in each emitter without lowering the
common tail node. Degeneration costs little speed: the CK to Q delay at tt
moved from 7.9 ps to 7.1 ps in the bench, whose D comes from the master of
the loop, and the divide-by-two rates stayed at 60, 45 and 90 GHz. It does
leave the 0.25 V L1 clock short of switching the tail fully. In hold about
a tenth of the tail stays in the data pair, so a D that has already moved
pulls the stored high down, by 28 mV at slow and 125 C. The drawn cell's
extra wiring in the emitter paths gave more of that than the runs above,
and the project's high-margin row at slow stands in signoff/pending with
19.2 mV against 25 mV. The locked rows do not hold a margin for the latch.

15.2 Layout and currents
------------------------

The three HBT pairs stand in three rows 5.5 um apart, clock pair at the
bottom, with their columns 6.385 um and 10.885 um from the left edge, as
in cml_buf_x2, so the Q and Q_N pin tracks lie between the collectors.
The slices stand in one row under the clock pair. m1 and m3 feed the qc
emitter plate on a Metal3 bus on rows 16 to 18, and m2 and m4 the qcn plate
on a second bus on rows 20 and 21. rtc stands in the left margin above the
tail bleed, with one head on each bus. CK and CK_N come in on Metal3
tracks 7 and 8, which run from 0.48 um to 13.92 um and so stop one track
inside each cell edge (finding R7).

The current check solves the schematic once for each stored value in each
clock state (finding S4), and every one of its 78 wires, vias and devices
passes by construction (``make layout`` at 5907235, report
build/current/hbt_latch.txt).
The closest are the Metal3 jogs of the data and hold nodes, 1.14 mA and
1.11 mA against 1.24 mA, and the output wires at the load heads, 1.18 mA
against 1.36 mA.

15.3 Liberty
------------

The characteriser writes a latch group for hbt_latch at tt, slow and fast
(README, section 3). The delays of the Verilog model, at 12 ps and 16 fF,
and the constraints are listed in the following table, from ``make
characterise`` at fe14d84.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - fast
     - tt
     - slow
   * - CK to Q, Q rising and falling
     - 5.44 ps, 6.46 ps
     - 7.19 ps, 8.23 ps
     - 9.60 ps, 10.61 ps
   * - D to Q, Q rising and falling
     - 6.10 ps, 5.85 ps
     - 7.26 ps, 6.96 ps
     - 8.91 ps, 8.56 ps
   * - setup, greater of D rising and falling
     - 2 ps
     - 2 ps
     - 2 ps
   * - hold
     - 2 ps
     - 3 ps
     - 5 ps
   * - least CK pulse width
     - 0 ps
     - 0 ps
     - 0 ps

Two rules of the search were set against signoff's arcs check. A held
output is compared with a copy of the latch whose D does not move, and
may differ from it by less than half the span between the L0 highest 0
and lowest 1 (65 mV). Judged against its own starting level, every hold
copy failed, because each closing edge bumps the low output by up to
66 mV at 4 fF whatever D does. The constraints are taken at 4 fF, the
least load of the grid, because their tables have no load axis and
signoff simulates them there. At 16 fF the hold read -3 ps, and signoff
saw a glitch of 1.7 times the L0 span at -1 ps.

The clock pulse has no least width. A pulse of any width whose peak
passes 50% of the clock swing stores the new value, and one that peaks at
45% does not, at every corner. signoff's pulse of W ps rises at the ramp's
slope for W ps and then holds, so below 10 ps at a 12 ps slew it never
reaches 50%. Its pulse items stand in signoff/pending with a ``tool:``
reason, and cross-check hbt_latch_pulse_width stands in for them.

15.4 Sign-off figures
---------------------

The figures of benches hbt_latch and hbt_latch_stress in ``signoff run
signoff/felane.toml`` at 9ac9c5e (SIGNOFF OPEN) are listed in the
following table. Where two values are given they are those of Q and Q_N,
or of the rising and falling edge. The delay is read in the loop, so it
holds the master's step on D. The stress figures are the greatest over
the normal, bias-off and late-reference decks at 2.835 V and -40 C and
125 C.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - figure
     - tt
     - slow
     - fast
     - row
   * - swing
     - 282.8 mV, 284.0 mV
     - 290.6 mV, 292.2 mV
     - 264.3 mV, 265.7 mV
     - 200 to 320 mV
   * - swing at 2.565 V, -40 C
     - 282.5 mV, 283.7 mV
     - 300.9 mV, 302.0 mV
     - 261.5 mV, 263.0 mV
     - 200 to 320 mV
   * - tail
     - 1.042 mA, 1.043 mA
     - 1.029 mA, 1.029 mA
     - 1.054 mA, 1.055 mA
     - 0.85 to 1.15 mA
   * - CK to Q, fanout 2
     - 7.13 ps, 7.11 ps
     - 9.20 ps, 9.23 ps
     - 5.62 ps, 5.60 ps
     - 20 ps, goal 8 ps
   * - divide-by-two toggle
     - 60 GHz
     - 45 GHz
     - 90 GHz
     - 20 GHz, goal 70 GHz
   * - least high margin
     - 37.2 mV
     - 19.2 mV
     - 45.9 mV
     - 25 mV, the project's
   * - highest Vce
     - 1.166 V
     - 1.177 V
     - 1.158 V
     - 1.6 V
   * - highest forward Vbc
     -
     - 0.305 V
     -
     - 0.35 V
   * - highest MOS voltage, bias off or reference late
     - 1.437 V
     -
     -
     - 1.5 V

The toggle goal is missed at tt and slow and the delay goal at slow. The
first drawn latch, without rtc, read a forward Vbc of 0.349 V at slow and
-40 C in the stress helper's runs on 63643a9, from the master of the
late-reference deck, whose D is an ideal L0 source. With rtc the greatest
is 0.305 V.

15.5 Cross-checks
-----------------

``make cross`` after that run compares the divide-by-two rate with a hand
rate from a CK to Q delay that its own deck measures, and stands in for
signoff's pulse items. Its results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - check
     - figure
     - against
     - band
   * - hbt_latch_toggle (tt)
     - 60 GHz
     - 76.5 GHz
     - within 4/3 either way of 1 / (2 t_CKQ), t_CKQ 6.53 ps at fanout 1 and 2
   * - hbt_latch_pulse_width (tt)
     - 0.254 V, 0.223 V
     - 0.1 V
     - a pulse 2 ps wide at 50% stores 0, and one peaking at 40% leaves the 1

16 qcml_latch
=============

qcml_latch is drawn as a two-row block-class cell and signed off on RC
extraction. Its devices follow the felane architecture, section 5, with
the changes listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 28 48

   * - element
     - architecture
     - drawn
   * - clock switches
     - sg13_lv_nmos 30 x 0.13 um
     - 20 x 0.13 um, eight fingers, each with an rhigh 0.5 x 5 um shunt to the tail
   * - Rf
     - rppd 0.5 x 0.7 um, about 495 ohm
     - rppd 1 x 0.7 um, about 250 ohm (section 16.3)
   * - RL
     - rppd about 22 ohm
     - rppd 2.7 x 0.5 um, about 74 ohm (section 16.3)
   * - output bleeds
     - 0.1 mA a side
     - rhigh 0.5 x 2.5 um, about 0.2 mA a side
   * - tail bleed
     - none
     - rhigh 0.5 x 5 um (finding P2)
   * - load npn13G2
     - Nx = 1, or Nx = 2 stacked (finding P1)
     - Nx = 1
   * - cross-neutralisation
     - none
     - four cap_cmim 1.2 x 1.2 um, about 2.35 fF, from Q and Q_N to data and from D and D_N to hold (section 16.3)

16.1 Schematic study
--------------------

The plan's 264 mV and 301 mV were settled swings. The locked swing row is
peak to peak, and with the plan's sizing the idle pair's emitter node
floated 0.25 V up while its switch was off and kicked both outputs when it
turned on, to 348 mV at tt and 385 mV at slow. The shunts hold that node
near its on level with about 25 uA, and the narrower switches and smaller
Rf kick and peak less. The study netlists held the schematic of that time, with Rf at rppd 1 x 0.7 um and RL at rppd 6.5 x 0.4 um. Nx = 2 loads raised the low level past its L1 bound
(low margin -3 to -36 mV), and two Nx = 2 devices side by side need 14.9 um
of a 14.4 um lane. The kit's rppd PCell draws no body shorter than 0.5 um,
so RL must be drawn 0.5 um long or more when it is set on the RC
extraction.

The study runs add the wiring that the plan's study assumed, 8 fF on each
output, 4 fF on each inner node and 60 ohm in series with each load
resistor (``.venv/bin/python -m felane.study.qcml_wiring --out
build/study/final/wired.spice``), and run both benches on that netlist with
``signoff sim signoff/felane_schematic.toml BENCH --corner CORNER
--schematic -D qcml_schematic=build/study/final/wired.spice`` at 817547f.
Their figures are listed in the following table, each as the corner and
then its cold point (2.565 V, -40 C).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - tt
     - slow
     - fast
   * - peak swing
     - 300.9 mV, 287.2 mV
     - 318.7 mV, 301.3 mV
     - 273.9 mV, 266.3 mV
   * - least settled swing
     - 229.0 mV, 219.0 mV
     - 241.0 mV, 230.9 mV
     - 209.5 mV, 202.5 mV
   * - tail
     - 1.510 mA, 1.460 mA
     - 1.468 mA, 1.423 mA
     - 1.538 mA, 1.475 mA
   * - CK to Q
     - 9.8 ps, 9.6 ps
     - 11.9 ps, 10.6 ps
     - 8.4 ps, 8.7 ps
   * - divide-by-two
     - 80 GHz, 90 GHz
     - 60 GHz, 75 GHz
     - 110 GHz, 110 GHz
   * - least low and high margin
     - 43.1 mV, 60.6 mV
     - 40.8 mV, 70.2 mV
     - 43.9 mV, 37.5 mV

Without the 60 ohm the schematic settles to 109 to 149 mV and misses the
low margin by 48 to 60 mV, and with 10 ohm, near what the drawn buffers
show (section 14.2), by 28 to 38 mV. RL is therefore set on the RC
extraction.

16.2 Layout and currents
------------------------

Beside three HBT rows and two clock switches, one 30.24 um row has room
for RL or for the bleeds and Rf, never for all of them. The cell is
therefore drawn from ``felane/sticks/qcml_latch.toml`` as a two-row
block-class cell, 14.40 x 60.48 um, so it spans one lane and two rows. Its floor plan is listed in the following table,
by the origin of each device row.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - y (um)
     - devices
   * - 0.19
     - ptap1 along the VEE rail
   * - 2.77, 3.80
     - rd1 to rd6 under the slices m1 to m6, one VBN poly bar
   * - 8.35 to 13.35
     - clock switches mck and mckn, shunts rsd and rsh, tail bleed rtb, with their gates on CK and CK_N tracks 7 and 8
   * - 13.60, 18.50
     - MIMs cdn and cd on one Metal5 plate on hold, between the switch drains and the data pair, and cqn and cq on data, over the data pair, centred 4.80 and 8.16 um from the left edge, with their top plates on TopMetal1 tracks 1 and 2, clear of the lane straps
   * - 17.85, 23.35
     - data pair qdn and qd, storage pair qsn and qs, in columns 3.5 and 10.9 um from the left edge, the Q branch on the left
   * - 28.75
     - RL (rlq, rlqn), under the shared VCC rail
   * - 33.60
     - load npn13G2 qlq and qlqn, collectors on the VCC rail
   * - 38.00, 39.40
     - output bleeds rbq and rbqn, Rf (rfq, rfqn)
   * - 60.30
     - ptap1 under the upper VEE rail

Q and Q_N run on three-track Metal2 wires between the HBT columns, from the
collectors up to RL, with their pins on tracks 17 and 19. A four-track
Metal2 wire joins the two VEE rails inside the cell, and VBN runs up Metal2
track 14 from the row 0 bias rail to the row 1 bias rail, so the two pieces
of the VBN pin are one net. Without that wire signoff's lvs reports the
port VBN open, with its two labels unconnected. The current check passes
all 68 wires, vias and devices. The closest are the Q, Q_N, eq and eqn
wires, 2.005 mA against 2.32 mA, and their six-cut Via1 arrays, 2.005 mA
against 2.40 mA (``make layout`` at ed18132). The cell passes the kit DRC with
extra rules and signoff's drc, lvs, pex, lef and original. abutment judges
row cells only, and the routed block places the cell beside an hbt_latch.

16.3 Sizing on the RC extraction
--------------------------------

On the extracted netlist of commit 7c7bbc0, with RL at 2.7 x 0.5 um and Rf
at 1 x 0.7 um, the peak swing at slow read 323.2 mV against the 320 mV
row and the settled swing at fast 194.3 mV against the project's 200 mV.
The sizes of RL and Rf were then edited in that netlist and in the
schematic it is matched against, and qcml_latch's bench was run with
``signoff sim`` at slow and fast. The figures are listed in the following
table, peak and settled swing in mV and the low margin at fast, 2.565 V
and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 14

   * - RL, Rf (rppd, um)
     - slow peak
     - slow settled
     - fast peak
     - fast settled
     - fast cold low margin
   * - 2.7 x 0.5, 1 x 0.7
     - 323.2
     - 233.9
     - 269.0
     - 194.3
     - 26.9
   * - 2.7 x 0.5, 1.5 x 0.7
     - 317.8
     - 233.1
     - 263.7
     - 194.3
     - 22.6
   * - 2.7 x 0.5, 1.5 x 0.5
     - 315.7
     - 232.8
     - 261.7
     - 194.3
     - 22.6
   * - 2.7 x 0.5, 2 x 0.7
     - 315.5
     - 232.7
     - 261.3
     - 194.2
     - 26.8

The cell of those runs had no neutralising MIMs. A smaller Rf peaked less
and left the settled swing where it was. The two Rf of 1.5 um width left
Q and Q_N about 8 mV apart in their settled low level at that cold point,
which the other two did not, and no cause was found.

At each clock edge the emitter node of the pair that turns off rises by
about 0.2 V while that of the other pair falls as far. At an opening edge
at slow, data falls from 1.18 V to 0.98 V and hold rises from 0.94 V to
1.16 V (the qcml_latch_repeat case in its first form, 400 ps periods, on
the extracted cell of 58c938f, run in ngspice with every node saved). The rising node lifts both outputs together through the
base-emitter capacitance of every npn13G2 whose base lies on Q or Q_N,
the storage pair and the data pairs of the latches that Q drives. Each of
the four MIMs couples one emitter node to a base of the other pair, so the
falling node draws that charge back. With them Rf is drawn at 1 x 0.7 um,
whose peaking lifts the divide-by-two rate at fast to 80 GHz, against
75 GHz with Rf at 2 x 0.7 um (``signoff sim`` on the extracted cell of
14d2d99). RL sets the settled swing, which at fast stands in
``signoff/pending``, and it has not been raised since the MIMs were added.

16.4 Sign-off figures
---------------------

The figures of the drawn cell, from ``signoff sim signoff/felane.toml
qcml_latch qcml_latch_repeat qcml_latch_stress`` on 2026-12-21 on the
cells of commit 4086484, are listed in the following table, each as the
corner and then its cold or stress points. Every locked row is met.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - tt
     - slow
     - fast
   * - peak swing (mV), corner and 2.565 V, -40 C
     - 260.5 to 262.7, 253.0 to 254.9
     - 282.3 to 284.1, 270.8 to 275.3
     - 235.6 to 238.0, 229.1 to 231.5
   * - peak swing with repeating data (mV), corner and 2.565 V, -40 C
     - 283.2, 272.8
     - 302.7, 289.9
     - 257.1, 248.7
   * - least settled swing (mV)
     - 218.2
     - 234.1
     - 194.5
   * - tail (mA), corner and 2.565 V, -40 C
     - 1.507, 1.457
     - 1.464, 1.417
     - 1.534, 1.472
   * - CK to Q (ps)
     - 13.4
     - 16.2
     - 11.6
   * - divide-by-two (GHz)
     - 60
     - 40
     - 80
   * - least low margin (mV), corner and cold
     - 44.4, 32.0
     - 48.6, 29.9
     - 39.4, 27.1
   * - least high margin (mV), corner and cold
     - 62.3, 66.8
     - 71.0, 75.4
     - 40.4, 46.4
   * - greatest forward Vbc at 2.835 V (V)
     - 0.279
     - 0.302
     - 0.273
   * - greatest Vce peak at 2.835 V (V)
     - 1.032
     - 1.060
     - 1.003
   * - greatest sg13_lv_nmos voltage, bias on and off (V)
     - 0.903, 1.248
     - 0.976, 1.194
     - 0.898, 1.293

The divide-by-two ceiling of the study and of the drawn cell are listed
side by side in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - run
     - tt
     - slow
     - fast
   * - schematic with the study's wiring, 817547f (section 16.1)
     - 80 GHz
     - 60 GHz
     - 110 GHz
   * - RC extraction, cells of ed18132
     - 70 GHz
     - 40 GHz
     - 95 GHz
   * - RC extraction with the neutralising MIMs, cells of 4086484
     - 60 GHz
     - 40 GHz
     - 80 GHz

The findings of the latch study are listed in the following table in the
project's terms, with the figures at 2.835 V and -40 C and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - id
     - finding
     - schematic study
     - drawn cell, RC extraction
   * - L1
     - at 1.0 mA no sizing divided 80 GHz at tt and 55 GHz at slow; at 1.5 mA the plan's sizing divided 90 and 65 GHz before extraction
     - the plan's sizing 85 GHz at tt and 60 GHz at slow, the chosen one 80 and 60 GHz (90 and 75 GHz at the cold points)
     - 60 GHz at tt, 40 GHz at slow and 80 GHz at fast; under the 80 GHz goal at tt and slow, which stands in ``signoff/pending``
   * - L2
     - the L2 clock high puts 1.77 to 1.82 V between a clock switch's gate and the substrate, which the oxide does not see
     - Vgs, Vds and Vgd of every sg13_lv_nmos at most 0.974 V, and 1.294 V with the bias off; gate to bulk 1.75 to 1.82 V at 125 C, not counted
     - Vgs, Vds and Vgd at most 0.976 V, and 1.293 V with the bias off, against 1.50 V; gate to bulk not counted
   * - P1
     - forward Vbc 0.366 V on edges at 2.835 V and 125 C against 0.35 V
     - 0.293, 0.309 and 0.290 V at tt, slow and fast and 125 C, against 0.320, 0.337 and 0.305 V with the plan's sizing
     - 0.279, 0.302 and 0.273 V at tt, slow and fast and 125 C, under the 0.33 V aim
   * - P2
     - with the bias off the tail node reached 1.52 to 1.59 V
     - with rtb the greatest MOS voltage is 1.249, 1.195 and 1.294 V, and without it 1.685, 1.697 and 1.661 V
     - 1.248, 1.194 and 1.293 V at 125 C with the bias off, against 1.50 V
   * - K1
     - opening with D equal to its stored Q, the peak swing reached 360.9 mV at slow, past 320 mV (cells of 58c938f)
     - not run
     - with the four neutralising MIMs 302.7 mV (qcml_latch_repeat, cells of 4086484)

16.5 Liberty and Verilog
------------------------

qcml_latch has no Liberty or Verilog yet, so signoff's liberty, logic and
arcs checks stand in ``signoff/pending`` for it. The characteriser takes
D at L1 and CK at L2, which it writes as an input_voltage group of its
own, but a latch run on the extracted qcml_latch costs far more than one
on hbt_latch. Each run holds ten copies with their own bias_mirror, and
the extracted cell has 28 sg13_lv_nmos, its 20 um switches split into
fingers, against 8 in hbt_latch. At tt the CK and D runs took 440 to
540 s each under KLU, on eight busy cores, against about 10 s for
hbt_latch. Under Sparse 1.3 the first nanosecond of the 12 ps CK run took
30.5 s with 206 time points, against 862 under KLU, so a corner of 16 runs
needs about 20 minutes of one core. ``make characterise`` leaves the cell
out until the budget of CI holds it.

16.6 Cross-check
----------------

The divide-by-two rate at tt, 60 GHz, is compared with 1 / (2 t_CKQ), where
t_CKQ is the greatest CK to Q delay of the latch at fanout 1 and 2 in a
deck that ``felane/characterise/cross.py`` writes on the extracted cells.
That delay is 13.16 ps, so the hand figure is 38.0 GHz and the rate lies
1.58 times above it, outside the band of 4/3 either way that holds for
hbt_latch. The deck's L2 clock has 8 ps edges, while the bench clocks the
loop at 60 GHz with edges of a quarter period, 4.2 ps, and the MOS clock
switches answer the edge rate more than an HBT clock pair does. The check
still tells a factor of 2 from the figure, and it stands in
``signoff/pending`` until its hand rule takes the edge rate.
