=======================
Design review findings
=======================

This page holds the design-review findings of felane and the status of each
in this repository. Findings R1 to R15 come from Design review of the felane
plan, which was held on the plan before design work began. Three further
cases were read from the plan and the specification, and nothing was
simulated for them. Findings F1 to F6 and S1 to S5 come from the later reviews
of the first landed cells and of wiring on tracks in the same document.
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
     - not built yet (issue: characterisation)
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
     - not built yet (issue: characterisation)
   * - R7
     - medium
     - Clock tracks that join at abutment short the L1 clock of an hbt_latch to the L2 clock of a neighbouring qcml_latch. A Metal3 clock row across 31 lanes also takes 76 ps end to end.
     - Clock pins stop one track inside each cell edge, which is a rule of the lane template. Each row is fed from a Metal5 clock spine with a via stack per lane (the felane architecture, section 4).
     - Routed block with an hbt_latch beside a qcml_latch through signoff DRC and LVS, and the macro post-layout run with the row clock wiring.
     - not built yet (issue: routed block)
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
     - built: the budget probe and the CI stage times (CI budget, sections 1 and 2)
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
     - not built yet (release 0.2)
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
     - not built yet (issue: characterisation)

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
     - held for the plan: the replica run gives 0.940 V at hbt wcs and -40 C against the slow parameter of 0.82 V, and 0.925 V at hbt typ and -40 C against 0.88 V. The cml_buf_x1 levels bench drives L1 and its bounds from a replica at -40 C (section 6). signoff's benches come with the characterisation issue, and the case is listed in the pending list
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
and F4 after the repairs are given in section 6.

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
     - The load is sized on the RC extraction. rly and rlyn are now 2 um by 0.68 um, and the tail bleed of F3 adds its current to the low side. The Y_N pin sits nine tracks from its riser, and signoff's extraction places the collector of qa at the pin, so that path is a three-track Metal3 wire with six and two Via2 cuts. Its wiring from the rlyn head to the pin fell from 26.3 ohm to 11.5 ohm, against 5.0 ohm from rly to Y (section 6).
     - Bench cml_buf_x1_levels of ``make benches``, which holds both settled levels 25 mV inside the L1 bounds at tt and slow and the swing within 200 mV to 320 mV at tt, slow and -40 C with replica levels. The settled levels are cross-checked against the operating point.
     - built
   * - F2
     - high
     - The first cml_buf_x1 carried 1.0 mA to 1.2 mA through single Via1 and Via2 cuts of 0.4 mA each, through 0.2 um Metal2 and Metal3 output straps of 0.4 mA and 0.3 um Metal2 emitter straps of 0.6 mA, and took its collector current along the 0.24 um Metal1 strip of the npn13G2 PCell.
     - Wiring on template tracks, with Metal2 risers of three or four tracks and via rows of four or six cuts on every path of 1 mA or more. Each collector current leaves its strip through six Via1 cuts in two rows. The paths are worked in section 5.
     - The current check of the layout step, which holds every wire and via to the operating points of section 5 (test_committed_stick_within_limits). test_first_straps_refused_as_worked_in_review computes the capacities of this row and refuses the first construction. Signoff drc, lvs and abutment of the redrawn cell.
     - built
   * - F3
     - high
     - With VBN at 0 V and VCC at 2.835 V, driven by an unbiased cml_buf_x1, the tail node floated to 1.57 V at -40 C and to 1.64 V to 1.71 V at 125 C, so the tail slices saw that much drain and gate-drain voltage against 1.50 V.
     - A tail bleed rtb, the rhigh of the output bleeds (0.5 um by 7 um), runs from the tail to VEE. With no slice current the pair carries current into it, which holds the tail one Vbe of that current below the inputs. Worked from the tail voltages of section 6 over rtb (23.0 kohm at 27 C, 18.3 kohm at 125 C and about 26.5 kohm at -40 C, by the hand calculation in test_output_current_against_hand_calculation), that is about 43 uA at -40 C and 80 uA at 125 C. In normal operation it adds up to 0.095 mA to the switched current (fast, 2.835 V, 125 C, section 5). It sits beside the slices and adds no device in series, so the headroom at 2.565 V and -40 C of architecture section 2 is unchanged. Thick-oxide slices would have needed their own VBN in every row, and a gated clamp three more devices.
     - Bench cml_buf_x1_bias_off of ``make benches`` at tt, slow and fast, 2.835 V, -40 C and 125 C, with VBN at 0 V and with the reference 20 ns after a 10 ns supply ramp. It prints mos_off_v, the highest voltage between any two terminals of any sg13_lv_nmos. Its search is cross-checked against the tail node, and tested on held voltages in tests/test_bench.py. The stress bench of the characterisation issue takes the cases over for every cell.
     - built
   * - F4
     - medium
     - RC extraction added 56 ohm (Y) and 57 ohm (Y_N) of via and strap resistance in series with the 113 ohm load. The swing at slow reached 323 mV with an ideal drive, against 320 mV, and C-only extraction hid it.
     - cml_buf_x1 signs off with ``parasitics = "rc"`` in signoff/felane.toml, and lane_tap keeps C only. The load is sized with the series resistance counted (F1).
     - Signoff lvs and pex on the RC netlist, the levels bench on it, and bench cml_buf_x1_delay on both netlists.
     - built
   * - F5
     - medium
     - A ring of four C-only cml_buf_x1 and a deck with two extracted loads failed the operating point at the default gmin, because nets are tied only through 1e15 ohm.
     - Every deck with two or more extracted cells sets ``.options gmin=1e-10`` and says why. signoff gets the same through ``[spice] options`` in signoff/felane.toml. The decks driven by the stand-in bias also set ``.nodeset v(VBN)=0.7``, without which the tt operating point of the levels bench was singular.
     - Every run of ``make benches``.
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
     - built; latches not drawn yet
   * - S5
     - high
     - An entry without carries held to the largest single terminal of its net lets a VEE bar gathering 1.2 mA pass at 0.25 mA.
     - Such an entry is held to the whole current entering its net in the worst operating point, ports included.
     - test_unnamed_supply_bar_charged_net_total and test_net_total_takes_the_larger_side in tests/test_current.py.
     - built

5 Current paths of cml_buf_x1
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

6 Electrical figures of cml_buf_x1
==================================

The figures of findings F1, F3 and F4 after the repairs are given in this
section. They were printed by ``make benches`` at a173849, which runs the
decks of ``felane/characterise/benches.toml`` on the netlist that
``signoff extract signoff/felane.toml cml_buf_x1`` writes, with RC
extraction unless a table says otherwise. VBN comes from the stand-in bias
(``benches/bias_stand_in.sp``), and every buffer under test drives the
inputs of two further extracted cml_buf_x1.

The settled levels and swings at 1 GHz (``benches/cml_buf_x1_levels.sp``)
are listed in the following table. A settled level is read 20 ps before the
next input edge, after 6 ns of toggling, and the swing is the
peak-to-peak of one output from 5 ns to 7 ns. At tt and slow the drive and
the bounds use the corner's vbe, as signoff's levels do. At -40 C and
2.565 V both follow a replica npn13G2 at 1 mA (0.927 V at tt, 0.942 V at
slow), because the corner's vbe is too low there.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - case
     - low, Y and Y_N
     - highest-0 bound
     - least low margin
     - high, Y and Y_N
     - lowest-1 bound
     - least high margin
     - swing, Y and Y_N
   * - tt, 2.7 V, 25 C
     - 1.660 V, 1.648 V
     - 1.690 V
     - 30.2 mV
     - 1.909 V, 1.903 V
     - 1.800 V
     - 103.0 mV
     - 279.5 mV, 280.1 mV
   * - slow, 2.565 V, 125 C
     - 1.579 V, 1.568 V
     - 1.615 V
     - 36.1 mV
     - 1.860 V, 1.855 V
     - 1.725 V
     - 129.5 mV
     - 306.0 mV, 304.9 mV
   * - tt, 2.565 V, -40 C
     - 1.484 V, 1.472 V
     - 1.508 V
     - 23.6 mV
     - 1.721 V, 1.715 V
     - 1.618 V
     - 96.9 mV
     - 267.1 mV, 268.2 mV
   * - slow, 2.565 V, -40 C
     - 1.461 V, 1.449 V
     - 1.493 V
     - 32.1 mV
     - 1.720 V, 1.713 V
     - 1.603 V
     - 110.2 mV
     - 292.2 mV, 290.6 mV

The margins of 25 mV are held at tt and slow, and the swing rows at all four
cases. At -40 C on tt the low output sits 23.6 mV inside its replica bound,
which no limit holds. Y_N sits about 12 mV lower than Y, because the
extraction places the collector of qa at the Y_N pin, whose wiring from the
rlyn head is longer than that of Y. The settled levels at tt agree with the
operating point of the same circuit with A held low
(``benches/cml_buf_x1_levels_dc.sp``: 1.662 V and 1.901 V) within 5 mV, and
the peak-to-peak of Y exceeds its static swing of 239.5 mV by the 40 mV of
active-inductor overshoot.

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

The highest voltage between any two terminals of any sg13_lv_nmos with the
bias off (``benches/cml_buf_x1_bias_off.sp``, 2.835 V) is listed in the
following table, against the 1.50 V limit. Each case holds a cml_buf_x1
driven by an unbiased cml_buf_x1, once with VBN at 0 V and once with VCC
ramped in 10 ns and the 50 uA reference arriving 20 ns later. Both cells of
each circuit count. In every case the highest pair is a slice drain to its
gate, whose voltage equals the tail node within 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - corner and temperature
     - VBN at 0 V
     - reference 20 ns late
     - mos_off_v
   * - tt, -40 C
     - 1.152 V
     - 1.153 V
     - 1.153 V
   * - tt, 125 C
     - 1.457 V
     - 1.452 V
     - 1.457 V
   * - slow, -40 C
     - 1.151 V
     - 1.154 V
     - 1.154 V
   * - slow, 125 C
     - 1.454 V
     - 1.449 V
     - 1.454 V
   * - fast, -40 C
     - 1.148 V
     - 1.147 V
     - 1.148 V
   * - fast, 125 C
     - 1.449 V
     - 1.445 V
     - 1.449 V

The fanout-2 delay at tt (``benches/cml_buf_x1_delay.sp``, behind a first
cml_buf_x1 that shapes the input edges) is listed in the following table for
both extractions. The delay runs from the 50% crossing of the input
difference to that of the output difference. The single-ended figure takes
each pin at 50% of its own swing, as signoff measures.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - netlist
     - rising
     - falling
     - mean
     - single-ended mean
   * - RC (``parasitics = "rc"``)
     - 3.93 ps
     - 4.04 ps
     - 3.98 ps
     - 5.32 ps
   * - C only (``-D parasitics=c``)
     - 3.90 ps
     - 3.91 ps
     - 3.91 ps
     - 3.62 ps

Wire resistance now adds 2% to the delay, against 16% in the review of the
first cell (3.8 ps C only, 4.4 ps RC), because the paths of 1 mA carry four
or six cuts. The single-ended figure on RC is 1.3 ps above the differential
one, which is the gap that finding R15 describes.
