==================
Stick descriptions
==================

Each felane leaf cell is drawn from a stick description, a TOML file under
``felane/sticks``. A stick places SG13_dev PCells on named rows, adds Metal1
and GatPoly rectangles, and routes on the template tracks with wires, via
stacks and pins. The converter (``felane/layout/convert.py``) runs under
``klayout -zz`` with KLAYOUT_PATH set to the klayout folder of the kit. It
reads and checks the stick, places the PCells, claims the metal of each net
and writes a GDS whose top cell has the cell name and a prBoundary of the
cell size. The converter knows no cell by name. The supply rails, the bias
rail and its guards of the lane template (Lane template, section 2) are
drawn for every cell, in each row of a two-row cell (Lane template, section
6), and are not written in a stick. A stick that can't be drawn is refused
with a message, and no GDS is written.

1 Cell keys
===========

A stick holds the cell keys and the arrays of entries at its top level. The
keys cell, kit, sites and ports are required, and a key that is not listed
is refused. The keys are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 18 56

   * - key
     - type
     - meaning
   * - cell
     - string
     - cell name, also the top cell of the GDS
   * - kit
     - string
     - must be ihp-sg13g2
   * - sites
     - positive integer
     - cell width in sites of 0.48 um (30 for a lane cell)
   * - site_rows
     - 1 or 2
     - cell height in rows of 30.24 um (default 1). A two-row cell is a
       block-class cell, whose upper row is mirrored
   * - ports
     - list of strings
     - port names in the order of the schematic subcircuit. A pin may be
       drawn only for a port
   * - outputs
     - list of strings
     - ports written as OUTPUT in the LEF. VCC and VEE are power and
       ground, VBN is an analog input and the other ports are inputs
   * - bias_rail
     - boolean
     - draws VBN and its VEE guards and keeps the bias and clock tracks
       free (default true)
   * - extra_layers
     - list of strings
     - layers above Metal3 that wires and vias of the cell may use
       (lane_tap only)
   * - rows
     - table
     - origin y in um of each named device row, from the cell origin and
       inside the cell, so up to 60.48 um in a two-row cell
   * - device, rect, wire, via, pin
     - arrays of tables
     - the entries of section 3

2 Tracks
========

Wires, vias and pins are placed on the routing tracks of the technology LEF
of the kit. Track n of a layer has its centre line at the offset plus n
pitches from the cell origin, along x on a vertical layer and along y on a
horizontal one. The tracks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 20

   * - layer
     - direction
     - pitch
     - offset
     - one-track width
   * - Metal1
     - horizontal
     - 0.42 um
     - 0
     - no wires
   * - Metal2
     - vertical
     - 0.48 um
     - 0
     - 0.20 um
   * - Metal3
     - horizontal
     - 0.42 um
     - 0
     - 0.20 um
   * - Metal4
     - vertical
     - 0.48 um
     - 0
     - 0.20 um
   * - Metal5
     - horizontal
     - 0.42 um
     - 0
     - 0.20 um
   * - TopMetal1
     - vertical
     - 3.28 um
     - 1.64 um
     - 1.64 um

Wires go on Metal2 to TopMetal1, which are called the tracked layers below.
The Metal1 tracks serve only to place rows of vias. A wire of n tracks is
n - 1 pitches wider than the one-track width, and its lowest track is the
one given. A two-track Metal3 wire on track 16 is thus 0.62 um wide, with its
centre line on the position of track 16.5 (y = 6.93 um).

Positions and lengths in a stick are in um from the cell origin and must lie
on the 0.005 um manufacturing grid. The cell is sites times 0.48 um wide and
site_rows times 30.24 um high (Lane template, section 1). Rects, wires, pins,
via pads and PCell extents must lie inside it.

A device of the upper row of a two-row cell gives the y of its row from the
cell origin, as any other device does. That row is mirrored, so its VCC rail
is at the bottom, and a device drawn as in the lower row is usually turned by
MX there. The ptap1 tie under the top VEE rail, for example, has its row at
60.295 um with orient MX, which mirrors the tie at 0.185 um of the lower row.
Metal3 tracks count on from the bottom of the cell, so track n of the upper
row, counted as in a one-row cell, is track 144 - n of the cell. The bias
rail of the upper row is on track 140 (y = 58.80 um).

3 Entries
=========

Devices, rectangles, wires, vias and pins are arrays of tables, written as
``[[device]]``, ``[[rect]]``, ``[[wire]]``, ``[[via]]`` and ``[[pin]]``. Their
keys are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 26 54

   * - entry
     - keys
     - meaning
   * - device
     - name, names or name with count, pcell, params, row, x, orient, step
     - One SG13_dev PCell with its origin at x and at the y of its row in
       ``[rows]``, turned about its origin by orient (R0, R90, R180, R270,
       MX or MY, default R0). params gives each size parameter of the PCell
       (section 5) in the form the PCell takes. The devices of one row are
       listed left to right by x. step is in sites.
   * - rect
     - net, nets or net with count, layer, box, name, step
     - A rectangle on Metal1 or GatPoly, with box = [x0, y0, x1, y1]. The
       optional name holds no dot and lets a via sit at the rectangle. The
       net of a rect is used only in messages, since Metal1 and GatPoly are
       not claimed (section 6). step is in sites.
   * - wire
     - net, nets or net with count, layer, track, tracks, span, carries,
       lands, step
     - A wire on a tracked layer over tracks track to track + tracks - 1
       (tracks defaults to 1), from span = [low, high] along the wire.
       carries lists the device terminals on one side of the wire, whose
       current flows through it, or a port whose current leaves the cell
       there. lands lists the terminals whose PCell metal it lands on. step
       is in tracks.
   * - via
     - net, nets or net with count, layers, column, row, at, cuts, enclose,
       carries, step
     - A via stack over layers = [bottom, top], with a pad on each layer.
       The bottom is Activ, GatPoly or a metal, and the top is a higher
       metal. column and row are track indices, in which halves are
       allowed, and row may also be a rail name. at names a device terminal
       (dev.term) or a named rect. cuts = [columns, rows] gives the cut
       array (default [1, 1]). enclose gives x or y for a layer
       (``enclose = { Metal3 = "x" }``) whose pad lies inside a wire along
       that direction. carries is as for a wire. step is in columns.
   * - pin
     - net, layer, track, span
     - A port on its template track (Lane template, section 3), drawn as
       metal with a pin shape and a label at its centre. Clock pins stop
       one Metal2 track (0.48 um) inside each cell edge. VBN, VCC and VEE
       are drawn by the template and take no pin entry.

A via is placed at a track crossing, at a terminal, or at both. Its x is the
column on the vertical layer nearest the top of its stack, and its y is the
row on the horizontal layer nearest the top. A Metal1 to Metal2 via thus takes
its row from Metal1 and a Metal2 to Metal3 via from Metal3. A row given as a
rail name puts the via on the centre line of the part of that rail inside the
cell. The rail names are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20

   * - row
     - one-row cell
     - two-row cell
   * - VEE
     - y = 0.315 um
     - y = 0.315 um
   * - VCC
     - y = 29.925 um
     - y = 30.24 um
   * - VEE_TOP
     - refused
     - y = 60.165 um

A via with at is centred on the pin rectangle of the terminal
or on the named rect, rounded to the manufacturing grid, and column or row
replace its x or y where given. A via without at needs both column and row.
A half index such as 16.5 centres the via on a two-track wire.

The following entries of the cml_buf_x1 stick take VBN from the gate bar of
the tail slices down to the bias rail. The first via sits on the named rect
vbn_bar at column 6, the wire runs on Metal2 track 6 (x = 2.88 um), and the
second via sits where Metal2 track 6 crosses Metal3 track 4, the bias rail.

.. code-block:: toml

   [[via]]
   net     = "VBN"
   layers  = ["GatPoly", "Metal2"]
   at      = "vbn_bar"
   column  = 6
   enclose = { Metal2 = "y" }

   [[wire]]
   net   = "VBN"
   layer = "Metal2"
   track = 6
   span  = [1.535, 6.275]

   [[via]]
   net     = "VBN"
   layers  = ["Metal2", "Metal3"]
   column  = 6
   row     = 4
   enclose = { Metal2 = "y", Metal3 = "x" }

Each cut array is centred on the via at the pitch of its cut. A pad encloses
the cuts by the endcap enclosure of the cut below or above it, and a pad
between two cuts takes the larger of the two. A layer named in enclose keeps
the endcap only along the given direction and the side enclosure across it,
which is 0.01 um on Metal1 (V1.c) and 0.005 um on Metal2 to Metal5 (Mn.c,
Vn.c). Layers without a side value keep the endcap all round. A pad below
the least area of its layer is scaled up about its centre to that area,
unless the layer is named in enclose. The least area is 0.09 um\ :sup:`2` on
GatPoly and Metal1 (Gat.e, M1.d) and 0.144 um\ :sup:`2` on Metal2 to Metal5
(Mn.d). Pad edges are rounded outward to the manufacturing grid. The cuts
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 22 9 9 11 11 26

   * - cut
     - between
     - size
     - pitch
     - endcap below
     - endcap above
     - rules
   * - Cont
     - Activ or GatPoly and Metal1
     - 0.16 um
     - 0.36 um
     - 0.07 um
     - 0.05 um
     - Cnt.a, Cnt.b1, Cnt.c, Cnt.d, M1.c1
   * - Via1
     - Metal1 and Metal2
     - 0.19 um
     - 0.48 um
     - 0.05 um
     - 0.05 um
     - V1.a, V1.b1, V1.c1, M2.c1
   * - Via2 to Via4
     - Metal2 to Metal5
     - 0.19 um
     - 0.48 um
     - 0.05 um
     - 0.05 um
     - Vn.a, Vn.b1, Vn.c1, M3.c1 to M5.c1
   * - TopVia1
     - Metal5 and TopMetal1
     - 0.42 um
     - 0.84 um
     - 0.10 um
     - 0.42 um
     - TV1.a, TV1.b, TV1.c, TV1.d

4 Repeated entries
==================

A device, rect, wire or via entry may stand for several copies, each moved
by step from the one before. The forms are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 40 14 26

   * - entry
     - copies from
     - step moves
     - step unit
   * - device
     - names, or name with count (name1, name2 and so on)
     - x
     - sites (0.48 um)
   * - rect
     - nets, or net with count
     - box along x
     - sites (0.48 um)
   * - wire
     - nets, or net with count
     - track
     - tracks of its layer
   * - via
     - nets, or net with count
     - column
     - tracks of its column layer

Copy k lies k - 1 steps from the first. A repeated entry needs step, a
positive whole number, and a repeated wire or via also needs the track or
column that step moves. No entry may give names or nets together with name,
net or count, and a repeated rect takes no name.

In a repeated wire or via, at, carries and lands may hold one value for each
copy. An at given as a list holds one terminal or rect name a copy, and an
at given as a string is shared. A carries or lands given as a list of lists
holds one list a copy, and a flat list is shared by all copies. A list of
one value a copy must have as many values as there are copies.

The following entry of the cml_buf_x1 stick places four Via1 stacks on the
drains of the four tail slices, at columns 3, 9, 15 and 21.

.. code-block:: toml

   [[via]]
   net     = "tail"
   count   = 4
   layers  = ["Metal1", "Metal2"]
   at      = ["m1.d", "m2.d", "m3.d", "m4.d"]
   column  = 3
   step    = 6
   enclose = { Metal2 = "y" }
   carries = [["m1.d"], ["m2.d"], ["m3.d"], ["m4.d"]]

5 Device terminals
==================

Terminals are named as device.terminal (m1.d) in at, carries and lands. The
terminals of each PCell and the size parameters that a device must give are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 16 24 46

   * - PCell
     - size parameters
     - terminals
     - found by
   * - npn13G2
     - Nx, le, we
     - c, b on Metal1, e on Metal2
     - the pin that holds the label C, B or E
   * - nmos
     - w, l, ng
     - s, d on Metal1, g on GatPoly
     - s is the first Metal1 pin along x and d the second, g is the first
       GatPoly pin along x
   * - rppd, rhigh, rsil
     - w, l
     - p, n on Metal1
     - p is the first Metal1 pin along y (the lower head in R0) and n the
       second
   * - ptap1
     - w, l
     - sub on Metal1
     - the first Metal1 pin along x
   * - cmim
     - w, l
     - p on TopMetal1, n on Metal5
     - the largest shape on the layer, which is the plate

The converter looks for a terminal among the pin shapes of the PCell on the
layer of the terminal, in the PCell frame before orient and placement are
applied. Pins are ordered along x by their left edge and then their bottom
edge, and along y by their bottom edge and then their left edge. A resistor
turned by MX therefore has its p head at the top. The cmim PCell draws no
pins, so its plates stand for its terminals.

A terminal named in at, lands or carries must lie on the entry's own net in
the schematic, because a wire carries current only from terminals of its
net. Resistors are therefore mirrored where the schematic puts p on the upper
head. The converter checks only that the device and terminal exist, and the
unit tests hold every committed stick to the nets of its netlist under
``cells``. carries may also name a port of the cell by its bare name, and
only carries may. The layout step holds each wire and via to the current
that carries names, as Current check of stick wiring describes.

6 Claims
========

A stretch of metal on a tracked layer belongs to one net. The converter
claims shapes in the order given in the following table, and each new shape
is compared with each earlier shape of another net on its layer. Shapes of
one net may overlap and touch.

.. list-table::
   :header-rows: 1
   :widths: 8 44 38

   * - order
     - shapes
     - net
   * - 1
     - reserved Metal3 tracks, each as a one-track strip across the cell
     - the net of the track
   * - 2
     - template shapes on tracked layers (Metal3 rails, rail stitch pads,
       bias rail, guards, guard tie-down on Metal2 and its pads)
     - the template net
   * - 3
     - PCell metal on tracked layers, one merged shape at a time
     - the net of its terminal, else the terminal name or device name
   * - 4
     - via pads, in file order
     - the via net
   * - 5
     - wires, then pins, in file order
     - the entry net

The stitches of the shared VCC rail of a two-row cell are not claimed ahead
of the stick. A stitch whose Metal2 pad would come closer than Mn.b to a
Metal2 wire or pin of another net is left out, so that signals pass between
the rows. A wire on an even Metal2 track takes out the two stitches beside
it, and one on an odd track the stitch on its own track. Via pads and PCell
metal do not take out stitches and are claimed against them as usual.

The template keeps Metal3 tracks for its nets. A wire of another net on one
of them is refused when the stick is read, and any other shape of another net
is held off by the claim. Tracks 6 to 9 are kept although the template draws
nothing on them. The reserved tracks of a one-row cell are listed in the
following table. A two-row cell keeps them in its lower row and keeps track
144 - n for each of them in its upper row.

.. list-table::
   :header-rows: 1
   :widths: 16 14 50

   * - Metal3 track
     - net
     - reserved
   * - 2
     - VEE
     - always, as a wire there would sit 0.11 um from the rail
   * - 70
     - VCC
     - always, as a wire there would sit 0.11 um from the rail
   * - 3, 5
     - VEE
     - where bias_rail is on (bias guards)
   * - 4
     - VBN
     - where bias_rail is on (bias rail)
   * - 6, 9
     - VEE
     - where bias_rail is on (clock guards)
   * - 7
     - CK
     - where bias_rail is on
   * - 8
     - CK_N
     - where bias_rail is on

A merged shape of PCell metal that overlaps the pin of a terminal on its layer
belongs to that terminal, and other PCell metal belongs to the device. It is
claimed under the net of a wire that lands on the terminal or of a via whose
at names it. Otherwise it is claimed under the terminal name (qa.e) or the
device name. Entries that name one terminal must give it one net. Shapes of
one PCell are not compared with each other, since their spacing is the
kit's. A wire that runs over
the emitter plate of qa must list qa.e in lands, or it is refused as a second
net on that plate. Metal1 and GatPoly are not claimed, and their spacing is
left to the design rule check of the kit.

The space asked between two shapes of different nets is listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 44

   * - rule
     - layers
     - space
     - applies
   * - Mn.b
     - Metal2 to Metal5
     - 0.21 um
     - in general
   * - Mn.e
     - Metal2 to Metal5
     - 0.24 um
     - where the narrow side of either shape is wider than 0.39 um and the
       two face each other over more than 1.0 um
   * - TM1.b
     - TopMetal1
     - 1.64 um
     - in general

Shapes that touch count as overlapping. Shapes that lie apart in both x and
y are compared corner to corner with Mn.b or TM1.b. A two-track Metal3 wire
is 0.62 um wide and lies 0.22 um from a one-track wire on the next track,
which meets Mn.b but not Mn.e. Once they run side by side for more than 1.0
um, the wire closes the track on each side to other nets. A two-track Metal2
wire leaves 0.28 um to the next track, and its neighbours stay free.

7 Refused sticks
================

The converter stops at the first refusal and prints ERROR with the file, the
entry and the reason (``file: entry: reason``). Entries are named device NAME,
rect N (net), wire N (net), via N (net) and pin NET, where N counts the
entries of that kind from 1 in file order. A device without name or names is
named device #N. A copy of a repeated rect, wire or via adds ", copy k" to the
name. A claim names PCell metal by its terminal or device with "(PCell metal)"
added, and template shapes as template or template track N. The cases found
when the stick is read are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 48 16 26

   * - case
     - entry
     - message names
   * - no stick file
     - file
     - the file
   * - TOML that does not parse
     - file
     - the parser message
   * - cell, kit, sites or ports left out
     - cell
     - the key
   * - a kit other than ihp-sg13g2 (tested as nokit)
     - kit
     - the kit
   * - sites not a positive whole number
     - sites
     - the rule
   * - site_rows other than 1 or 2
     - site_rows
     - the rule and the value
   * - an unknown top-level key
     - the key
     - the keys allowed
   * - a length that is not a number or lies off the 0.005 um grid (row
       origin, device x, rect box, wire or pin span)
     - row NAME or the entry
     - the value
   * - a row origin below 0 or above the cell height
     - row NAME
     - the origin and the cell height
   * - a device without name or names, pcell, params, row or x
     - device
     - the key
   * - names or nets given with name, net or count
     - the entry
     - the rule
   * - count not a positive whole number, or names or nets empty
     - the entry
     - the rule
   * - a repeated entry without a positive whole step
     - the entry
     - sites or tracks
   * - a repeated wire without track, a repeated via without column
     - wire, via
     - the key
   * - an unknown PCell
     - device
     - the PCell
   * - a PCell size parameter left out
     - device
     - the PCell and the parameter
   * - a row that is not in [rows]
     - device
     - the row
   * - an unknown orientation
     - device
     - the orientation
   * - a device name used twice
     - device
     - the rule
   * - a device listed after one to its right in the same row
     - device
     - the row and the other device
   * - a rect on a layer other than Metal1 or GatPoly
     - rect
     - the layer
   * - a rect box without four values
     - rect
     - the rule
   * - a rect, wire or via without net or nets
     - the entry
     - the key
   * - a rect name with a dot, or a name on a repeated rect
     - rect
     - the rule
   * - a per-copy at, carries or lands with the wrong number of values
     - wire, via
     - the key, the values and the copies
   * - a wire without net, layer, track or span
     - wire
     - the key
   * - a wire on a layer without tracks
     - wire
     - the layer and the tracked layers
   * - a wire or via on a layer above Metal3 that extra_layers leaves out
     - wire, via
     - the layer
   * - a track that is not a whole index, or tracks not a positive whole
       number
     - wire
     - the rule
   * - a span that is not [low, high]
     - wire, pin
     - the rule
   * - a wire on a reserved Metal3 track of another net
     - wire
     - the track and its net
   * - via layers that are not two routing layers, bottom first
     - via
     - the rule
   * - a via without a place (neither at nor both column and row)
     - via
     - the rule
   * - an at that is not a string
     - via
     - the rule
   * - an at that names neither a terminal nor a named rect
     - via
     - the name
   * - at, carries or lands naming a device or terminal that does not exist,
       or a bare name in carries that is not a port
     - wire, via
     - the terminal, and the terminals of the PCell where the device exists
   * - carries or lands that is not a list
     - wire, via
     - the key
   * - a column or row that is not a whole or half track index (row may
       also be a rail name of the cell)
     - via
     - the key
   * - cuts that are not [columns, rows] of positive whole numbers
     - via
     - the rule
   * - an enclose direction other than x or y
     - via
     - the layer
   * - an enclose layer that is not a metal of the stack
     - via
     - the layer
   * - an output that is not a port
     - outputs
     - the port
   * - bias_rail other than true or false
     - bias_rail
     - the rule
   * - a pin without net, layer, track or span
     - pin
     - the key
   * - a pin whose net is not a port
     - pin
     - the net
   * - a pin whose net has no template pin track (VBN, VCC, VEE)
     - pin
     - the net
   * - a pin on a layer other than the template one
     - pin
     - both layers
   * - a pin off its template track
     - pin
     - the track and the allowed track
   * - a clock pin within one track of a cell edge
     - pin
     - the inset of 0.48 um
   * - a rect, wire or pin outside the cell
     - the entry
     - its extent and the cell

The cases found while the cell is drawn are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 48 16 26

   * - case
     - entry
     - message names
   * - SG13_dev not found, as KLAYOUT_PATH does not lead to the kit
     - kit
     - KLAYOUT_PATH
   * - a PCell that SG13_dev does not have
     - device
     - the PCell
   * - a parameter that the PCell does not have
     - device
     - the PCell and the parameter
   * - a device extent past the cell edge, by any amount
     - device
     - its extent and the cell
   * - a PCell that shows no pin for a terminal
     - device
     - the PCell and the terminal
   * - a column on a stack without a vertical layer (Activ or GatPoly to
       Metal1)
     - via
     - the rule
   * - a via pad or cut outside the cell
     - via
     - its extent and the cell
   * - two nets put on one terminal by lands or at
     - the later entry
     - both nets, the terminal and the earlier entry
   * - a second net on a claimed stretch
     - the later shape
     - both nets, the layer, the gap or overlap, the earlier owner and the
       space asked
