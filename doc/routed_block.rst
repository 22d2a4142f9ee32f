=============
Routed block
=============

The routed block places and routes every row cell of the library with
OpenROAD, from the structural netlist ``block/felane_block.v``, and shows
that each cell can be reached by a router, joins the block's supply grid
and passes the kit's DRC and LVS in a block. ``make block`` builds it into
``build/block``, and signoff's routed check reads the database and the GDS
named in the ``[routed]`` table of ``signoff/felane.toml``. Every row cell
joins the block in the issue that draws it.

1 Design
========

The block holds two rows of 12 lanes on LaneSite, the lower row R0 and the
upper row MX, so that both rows share the VCC rail. A lane_tap is fixed at
both ends of each row and in lane 6, so that no two taps of a row stand
more than eight lanes apart. Two cml_buf_x1 form a chain from the block inputs
A and A_N into one cml_buf_x2, which drives the inputs of four more
cml_buf_x1, whose outputs leave at Y to Y3 and Y_N to Y3_N. An hbt_latch
takes its D and D_N from the block pins LD and LD_N and its CK and CK_N
from the outputs of the first buffer, and drives LQ and LQ_N. The
two-row qcml_latch is fixed in lane 2 across both rows, with its D and
D_N on MD and MD_N, its CK and CK_N on the L2 clock pins MCK and MCK_N and
its outputs on MQ and MQ_N. The hbt_latch is fixed one site to its right
in row 0, so that the clock pins of the two latches, on the same Metal3
tracks 7 and 8 and on different nets, end 1.44 um apart. Abutted, the two
bias rails would touch end to end (see below). One
bias_mirror makes VBN for all of them from the 50 uA reference that enters
at the block's VBN pin. Every VBN pin is on that net. The placer puts the
buffers and the bias_mirror in both rows. The block draws a Metal1 rail
along every row edge with no via of its own, because the Metal1 rails of
two cells in neighbouring rows, one ending where the other starts, would
otherwise meet at a single corner (M1.a, M1.b), as they did in the first
placement with cml_buf_x2. The floorplan and supply
grid are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - die
     - 182.40 x 70.56 um, core at (4.80, 5.04), a whole number of Metal2
       and Metal3 pitches, so that every cell track lies on a block track
   * - rows
     - 2 of 360 sites, R0 and MX
   * - rails
     - Metal3, 1.26 um, along every row edge and across every gap
   * - straps
     - TopMetal1, 1.80 um, centred on each of the 13 lane boundaries, VCC
       and VEE in turn, with a Via3, Via4 and TopVia1 stack onto each
       Metal3 rail of the same net; they are the block's VCC and VEE pins
   * - placement padding
     - one site on each side of a buffer
   * - signal routing
     - Metal2 to Metal5; the block pins are on Metal4 at the top edge

The cells stitch their own Metal1 rails to Metal3 every 0.96 um. In a
trial block with Metal1 rails as well, pdngen's Metal1 to Metal3 via
arrays landed beside those stitches, and signoff's routed check found 1,800
V1.b and 1,944 V2.b faults in the kit's deck, so the block draws Metal3
rails only.

VBN is routed as a signal net. Where two cells abut, their bias rails
touch end to end, and OpenROAD's detailed router then stops with a
connectivity error (DRT-0206) because it counts the second pin as never
reached. The padding therefore keeps every buffer one site or more from
its neighbours, and the router joins the gaps on the bias track.

2 Cell abstracts
================

The LEF writer (``felane/layout/lef.py``) gives each signal and bias pin
the whole piece of metal that its drawn pin shape lies on. The Y pin of
cml_buf_x1 is drawn as a 0.2 um slice of its three-track Metal2 output
strap. Written as that slice, with the rest of the strap as obstruction,
it left the detailed router no access point (DRT-0073). With the whole
strap as the pin, every pin of the block has access points. The net's
metal on other layers stays obstruction.
Giving every pin all of its net's Metal2 and Metal3 also gave access, but
a probe that ran OpenROAD's ``pin_access`` alone on the placed block, on
two threads, then took 150 s against 15 to 20 s with the pieces, almost all
of it in the search over the access points of each cell.

Each cell LEF states ``USEMINSPACING OBS OFF``. Under the LEF default the
router spaces an obstruction as a minimum-width wire. Without the statement
it routed Metal3 wires 0.22 um from the 1.04 um Y_N strap of cml_buf_x1,
and signoff's routed check found four M3.e faults (the deck's 0.24 um
spacing beside a wide Metal3 line over a parallel run of more than 1 um).

3 Acceptance
============

``felane/layout/route_report.py`` writes ``build/block/route.txt`` and
fails the build when any of the following holds:

- the router log has an error line, or a line of no access point
  (DRT-0073), or a pin-access count other than zero pins without one;
- the detailed router's violation report is not empty;
- a signal or bias pin of an instance is on no net, or alone on its net;
- a cell of ``felane/sticks`` has no instance in the block;
- the router's final wire length, per layer or in all, differs from a
  second sum over the routed DEF by more than 1% or 1 um, or its via count
  on any cut layer differs from the DEF's;
- a file, a section or a line that it reads is missing or cannot be read.

The fault ``pin_slice_only`` of ``signoff/felane.toml`` patches the LEF
writer back to the drawn pin shapes, and ``make block`` must then fail on a
pin with no access point.

signoff's routed check then runs the kit's DRC and Magic and Netgen LVS on
the merged GDS (``felane/layout/merge.py``, which takes each cell from its
own GDS and never from its LEF) and checks that the block uses every cell
as it is now drawn.

4 Results
=========

With qcml_latch's four neutralising MIMs, whose plates add Metal5 and
TopMetal1 obstructions over its data pair, ``make block`` at 4086484
placed and routed the same 16 instances and 56 pins with 0 router
violations, in 2203 um of wire (Metal2 261, Metal3 1112, Metal4 830) and
85 vias (Via2 50, Via3 35). No route used Metal5.

With qcml_latch in the block, ``make block`` at a7f1d69 placed and routed
16 instances (bias_mirror 1, cml_buf_x1 6, cml_buf_x2 1, hbt_latch 1,
lane_tap 6, qcml_latch 1) with 56 signal and bias pins, each on a net with
another terminal and none without an access point, and 0 router
violations, in 2217 um of wire (Metal2 260, Metal3 1108, Metal4 848) and
90 vias (Via2 51, Via3 39). The 49 access points it counts are those of
the row cells, because the router counts the pins of a block-class cell
apart.

With hbt_latch in the block, ``make block`` at 5907235 placed and routed
13 instances (bias_mirror 1, cml_buf_x1 6, cml_buf_x2 1, hbt_latch 1,
lane_tap 4) with 47 signal and bias pins, each on a net with another
terminal and none without an access point, and 0 router violations, in
1279 um of wire (Metal2 198, Metal3 633, Metal4 446) and 72 vias (Via2 45,
Via3 27). signoff's routed check passed on it in ``signoff run`` at
9ac9c5e.

The figures of ``build/block/route.txt`` from ``make block`` at 69b9eb5,
with cml_buf_x2 in the block, are listed in the following table beside
those of the clean-clone CI run of commit fc2f258
(``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``) and of the run
of b75f066, before bias_mirror joined the block. The DEF of the b75f066 run, which two
local runs of ``make block`` repeated, is kept as
``tests/cases/route_case.def``.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - figure
     - 69b9eb5
     - fc2f258
     - b75f066
   * - instances
     - 12 (bias_mirror 1, cml_buf_x1 6, cml_buf_x2 1, lane_tap 4)
     - 11 (bias_mirror 1, cml_buf_x1 6, lane_tap 4)
     - 10 (cml_buf_x1 6, lane_tap 4)
   * - signal and bias pins
     - 40, each on a net with another terminal, none without an access
       point
     - 35, the same
     - 34, the same
   * - router violations
     - 0
     - 0
     - 0
   * - wire length
     - 1077 um (Metal2 263, Metal3 472, Metal4 341)
     - 696 um (Metal2 71, Metal3 389, Metal4 235)
     - 620 um (Metal2 69, Metal3 327, Metal4 223); the DEF sum is 620.34 um
   * - vias
     - 67 (Via2 39, Via3 28)
     - 39 (Via2 24, Via3 15)
     - 35 (Via2 26, Via3 9)
   * - signoff routed check
     - DRC clean, LVS 152 devices matched, every cell used as now drawn
       (``signoff run signoff/felane.toml`` at 69b9eb5)
     - DRC clean, LVS 125 devices matched, every cell used as now drawn
     - DRC clean, LVS 118 devices matched, both cells used as now drawn
   * - time of the block stage
     - 21 s on two cores, in the clean-clone CI run of 9e271b3
     - 21 s on two cores, of which 16 s is pin access
     - 18 s on two cores, of which 14 s is pin access
