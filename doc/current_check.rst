=============================
Current check of stick wiring
=============================

Every wire and via of a felane stick names the device terminals whose
current it carries, and the layout step refuses one that is narrower, or
has fewer cuts, than that current needs. The currents come from DC
operating points of the cell's committed schematic (``cells/CELL.spice``)
at the stress conditions. ``make currents`` writes them to
``build/currents/CELL.json`` (``felane/characterise/currents.py``), and
the layout step of each cell runs ``felane/layout/current.py`` on the stick
and that file before the converter draws anything. A refused stick stops
``make``, and with it CI, before signoff.

1 Operating points
==================

Each cell is solved at the corners, supply and temperatures given in the
following table, once for each static input state. Every device model comes
from the kit's corner libraries.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 16 16

   * - corner
     - MOS
     - resistor
     - HBT
     - MIM
     - VCC
     - temperature
   * - tt
     - mos_tt
     - res_typ
     - hbt_typ
     - cap_typ
     - 2.835 V
     - -40 C, 125 C
   * - slow
     - mos_ss
     - res_wcs
     - hbt_wcs
     - cap_wcs
     - 2.835 V
     - -40 C, 125 C
   * - fast
     - mos_ff
     - res_bcs
     - hbt_bcs
     - cap_bcs
     - 2.835 V
     - -40 C, 125 C

The input pairs, their levels and the output ports of each cell are given
in ``felane/characterise/currents.toml``. A pair is driven to its high and
low levels in turn, true and complement opposite. Levels are written in
vcc and vbe, and vbe is read in the same deck from a replica npn13G2
(Nx = 1, le = 0.9 um) carrying 1 mA, so that L1 follows the corner and the
temperature. VBN is made by the committed bias_mirror schematic
(``cells/bias_mirror.spice``) with its 50 uA reference from VCC, as in a
lane, because the layout and its extraction come after this check. bias_mirror
itself takes the reference alone. Outputs
are left open, so an output port carries no current in these points. The
inputs of two following cells would draw their base currents, which reach
5 uA each in the points that ``make currents`` wrote at d221812.

Every device terminal and every port is fed through its own 0 V source, and
the current through it is written with the sense given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 26 64

   * - name in the file
     - current
   * - device.terminal (qa.c)
     - from the net into the device terminal, in A
   * - port (Y_N)
     - from the net out of the cell at that port, in A

The currents of each device add to zero within 1 nA plus one part in a
million, and the generator refuses a point where they do not. The file holds the net of every terminal
and, for each operating point, its corner, temperature, supply, input state,
output voltages and currents. The cml_buf_x1 file holds 12 points, and the
bias_mirror and lane_tap files 6 each.

2 Stored values
===============

A cell with a storing loop lists its stored pair in ``currents.toml`` and is
solved once for each stored value in each input and clock state. Left to
the solver, a symmetric pair settles at its balanced point with half the
tail in each side, as test_unset_pair_settles_balanced in
tests/test_currents.py shows on a cross-coupled case at all six conditions.

Each stored value is set with ``.nodeset`` on the pair. ngspice keeps a
nodeset only while its first Newton solve converges, and at 125 C that
solve of npn13G2 fails and ngspice falls back to gmin stepping, which drops
every nodeset. The deck therefore also pulls 1 mA out of the output that
holds the low level, through a current source controlled by a swept
voltage, and runs a DC sweep from full pull to none in 20 steps. The last
step, where the pull is zero, is the operating point of the unchanged cell
on the branch of that stored value. A pair that ends less than 0.10 V apart
is refused as balanced. In a transparent clock state the pair follows its
data, so a point there may hold the other value.

3 Charging rules
================

Each wire and via is charged one current, the largest over all operating
points of the sum below, as given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - entry
     - current within one operating point
   * - carries names terminals
     - the sum of their signed currents
   * - carries names a port
     - the port's current, added like a terminal's
   * - no carries
     - the whole current entering its net, the larger of the sum of the
       positive and the sum of the negative currents of every terminal and
       port on the net

carries names the terminals on one side of the entry. A series path is
named from one end only, since the two ends carry the same current with
opposite signs. The strap from the collector of qb to the load resistor is
``carries = ["qb.c"]``, and a bar gathering the four degeneration resistors
names all four n terminals. A carries list must name terminals of the
entry's own net, and a list that names every terminal of the net is refused,
because its sum is zero. A list that names both ends of a series path but
not the whole net is not caught (section 6).

4 Capacities
============

A wire of n tracks is as wide as the template makes it, and a via array has
columns times rows cuts on each of its cut layers. The capacities follow
from the limits in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 30

   * - layer
     - limit
   * - Metal1
     - 1 mA per um of width
   * - Metal2 to Metal5
     - 2 mA per um of width
   * - TopMetal1
     - 15 mA per um of width
   * - Cont
     - 0.3 mA per cut
   * - Via1 to Via4
     - 0.4 mA per cut
   * - TopVia1
     - 1.4 mA per cut

A via stack is held to its weakest cut layer. An entry whose current equals
its capacity passes. Each rppd device is also held to 1.2 mA per um of its
width, and each npn13G2 to 3.5 mA of collector current per 0.07 x 0.9 um
emitter. The layout step writes every entry's current, capacity, basis and
worst operating point to ``build/current/CELL.txt``.

5 Refusals
==========

A refusal names the stick file, the entry, the net, the current with its
basis and operating point, and the capacity. A wire refusal adds the width
it needs and a via refusal the cuts it needs. The test case
``tests/cases/current_case.toml`` with its currents file is refused as
follows (test_command_refuses in tests/test_current.py)::

   tests/cases/current_case.toml: wire 2 (Z): net Z carries 0.420 mA
   (named terminals, run s0) but Metal2 0.20 um holds 0.400 mA; needs 0.210 um

The cases refused are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 56 34

   * - case
     - stage
   * - no currents file, JSON that does not parse, the currents of another
       cell, an operating point without every terminal, or a current that is
       not a finite number
     - check
   * - a carries terminal that the schematic lacks, or that lies on another
       net
     - check
   * - a carries list that names every terminal of its net
     - check
   * - a wire, via, rppd or npn13G2 over its capacity
     - check
   * - a port with no role in ``currents.toml``, a level outside vcc, vbe and
       numbers, or a cell listed other than once
     - generator
   * - an ngspice run that exits with an error or writes no result, a
       result without a finite current for every probe, device currents that
       do not add to zero, or a stored pair that settles balanced
     - generator

6 Limits of the check
=====================

Metal1 and GatPoly rects are not checked, because a rect has no direction
of current. The Metal1 rects of cml_buf_x1 are worked as a hand calculation
in Design review findings, section 5. PCell metal is the kit's and is not
checked, and pins carry only their port's current. A cell's rails carry its
own current to the nearest lane boundary, where the block draws its supply
stacks, and that current is the block's to check. A carries list that names
both ends of a series path without the rest of the net sums to the
difference of the two ends, and the check charges that difference.
tests/test_current.py keeps this case as a listed miss.
