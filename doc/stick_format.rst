==================
Stick descriptions
==================

Every felane leaf cell is drawn from a stick description, a TOML file under
``felane/sticks``. The stick gives device order, rows, straps, vias and pin
tracks, and the converter draws it with the kit's SG13_dev PCells under
``klayout -zz``. The converter knows no cell by name. Rails, the bias rail
and its guards come from the lane template and are drawn for every cell.

1 Cell keys
===========

The top-level keys of a stick are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 60

   * - key
     - type
     - meaning
   * - cell
     - string
     - cell name, also the top cell of the GDS
   * - kit
     - string
     - must be ihp-sg13g2, or the stick is refused
   * - sites
     - integer
     - cell width in LaneSite sites (30 for one lane)
   * - ports
     - list
     - port names in the order of the schematic subcircuit
   * - outputs
     - list
     - ports written as OUTPUT in the LEF (others are INPUT, VBN is ANALOG)
   * - bias_rail
     - boolean
     - draws VBN and its VEE guards (default true)
   * - extra_layers
     - list
     - layers above Metal3 that the cell may use (lane_tap only)
   * - rows
     - table
     - origin y of each named device row, in um

2 Entries
=========

Devices, straps, vias and pins are arrays of tables. Their keys are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 22 56

   * - entry
     - keys
     - meaning
   * - device
     - name, pcell, params, row, x, orient
     - one SG13_dev PCell at (x, row y). Devices of a row are listed left to
       right. Every size parameter of the PCell must be given
   * - strap
     - net, layer, rect or path with width
     - a wire. The net is for the reader, and signoff LVS judges the wiring
   * - via
     - net, layers, at, cuts, enclose
     - a via stack between two routing layers with pads that meet the
       kit's enclosure and least-area rules. enclose names a layer whose
       pad lies inside a wire and keeps its long enclosure along x or y
   * - pin
     - net, layer, track, span
     - a port on its template track, drawn with pin shape and label

3 Refused sticks
================

The converter stops with the file, the entry and the reason for any of the
cases below. Each case has a test under ``tests/cases``.

.. list-table::
   :header-rows: 1
   :widths: 40 50

   * - case
     - message names
   * - TOML that does not parse
     - the file
   * - a PCell size parameter left out
     - the device and the parameter
   * - a pin off its template track
     - the pin, the track and the allowed tracks
   * - a clock pin within one track of a cell edge
     - the pin
   * - a device extent past the cell edge, by any amount
     - the device and its extent
   * - a row listed out of left-to-right order
     - the device and its neighbour
   * - a kit other than ihp-sg13g2 (tested as nokit)
     - the kit
