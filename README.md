# felane

felane is a library of current-mode logic cells for IHP SG13G2 and the
comparator lanes built from them. Every cell is a row cell on one lane
template, so cells abut in rows that share supply rails and a bias rail, and a
column of cells forms one comparator lane. Each leaf has an Hdl21 schematic,
exported as SPICE for LVS and simulation, and a stick description that the
project's converter turns into layout with the kit's SG13_dev PCells.

## 1 Building and sign-off

Two commands are used, both from the repository root.

| command | effect |
|---|---|
| `make` | rebuilds every cell from source, characterises it, routes the block, runs `signoff run signoff/felane.toml` and the cross-checks of its figures |
| `make test` | sets up both venvs, rebuilds every cell, characterises, runs the unit tests, routes the block, runs signoff whole and the cross-checks, printing the time of each stage |

The cell list is taken from `felane/sticks/*.toml`, so a cell is added by
adding its stick description. The stages can also be run alone with
`make setup`, `make schematics`, `make currents`, `make layout`, `make lef`,
`make doc-template`, `make characterise`, `make unit`, `make block`,
`make signoff` and `make cross`.
`make currents` solves each committed schematic at the stress corners, and
`make layout` refuses a stick whose wires or vias are too narrow for those
currents before it draws (`doc/current_check.rst`). Generated views go to
`build/`. `make update-views` copies them into the committed `cells/`,
`lef/`, `lib/` and `verilog/`, and signoff's rebuilt check fails while the
two differ.

`make characterise` extracts every cell with `signoff extract` into
`build/characterise` and writes `build/lib/felane_CORNER.lib` at tt, slow
and fast (`felane/characterise/liberty.py`), then `build/verilog/CELL.v`
(`felane/characterise/verilog.py`). The grid has input slews of 4, 12 and
36 ps and loads of 4, 16 and 48 fF on each output. Each input slew is one
ngspice transient, in which every load and the midpoint of every grid
interval has its own copy of the cell and of bias_mirror, once with A
rising and once with A falling from the operating point. A midpoint joins
the tables where its delay lies more than 5% or 0.25 ps off the chord of
its neighbours. Delays and slews are read single-ended at 50% of each pin's
own swing, with 20-80% slews and a straight input ramp between the L1
levels of the corner's vbe, as signoff's arcs check reads them. The supply
current in each input state times VCC is the leakage power, and the VBN
capacitance comes from a 100 MHz AC run. The Verilog models give the delays
at 12 ps and 16 fF as min:typ:max over the three corners. bias_mirror and
lane_tap stand in the Liberty files with their area, supplies and VBN pin
only, marked dont_use.

The characteriser also writes latches; its tests run on a stand-in latch
in `tests/cases`. Each bias_mirror's VBN starts from a nodeset at 0.85 V,
because from all nodes at 0 V the operating point of the extracted
hbt_latch ends in npn13G2 self-heating NaN. A latch
(hbt_latch, D and Q at L0, CK at L1) gets a Liberty `latch` group
with CK as enable and D as data, CK to Q arcs on the rising edge of CK and
D to Q arcs through the open latch, each on the same grid as a buffer, so
ten transients at each corner. In the CK transients every copy starts open,
is stored by a falling CK, sees its D move and is opened by the ramp under
test, so no operating point is taken with the latch closed. Setup and hold
against the falling CK (D rising and falling) and the least high pulse of
CK are searched at 12 ps slews and 4 fF on Q and Q_N, the least load of
the grid, by six bisection steps each, all six searches of a step in one
transient of 0.7 ns. Setup and hold are searched over -24 to 40 ps and the
pulse over -16 to 48 ps, so each bound is good to 1 ps, and the least
passing value is written. A pulse of negative width is a triangle that
peaks under 50% of the clock swing, and a latch that stores on any pulse
past 50% is written with a least pulse width of 0. A copy
has stored its value when Q and Q_N each lie on that value's side of the
midpoint of the two outputs at the operating point at the end of the run,
and their last crossing of it comes no later than 100 ps after the closing
edge of CK. A hold copy, which stores its value before D moves, passes
only when Q and Q_N each stay within half the span between the highest 0
and the lowest 1 of L0 (65 mV) of their level, so a glitch past that is a
miss even when the output returns. A search whose steps all store, or all
miss, fails. The
Verilog model is a level-sensitive latch whose `$setup` and `$hold` take
the greater of D rising and falling, and whose `$width` is the CK high
pulse, as min:typ:max over the corners. Its Q is unknown until CK has
first been high, because the circuit has no power-up state of its own.

Every figure of a specification row is printed by a `[[bench]]` of
`signoff/felane.toml` and judged by `signoff run` at every locked corner
and `at` point, on the netlists that `signoff extract` writes. The rows
that the project adds, such as the settled-level margins, are `[[spec]]`
rows of the same file. While a cell is designed, one bench is run alone
with `signoff sim signoff/felane.toml BENCH --corner tt`, which prints every
figure of the bench and leaves its runs under `build/signoff/felane.sim.BENCH`.
Adding `-D parasitics=c` runs it on the C-only netlist.

`make block` places and routes every row cell with OpenROAD on LaneSite
rows, merges the cells' GDS into the routed block with KLayout and writes
`build/block/route.txt`, which gives the wire length and via count and
refuses a pin that the router cannot reach (`doc/routed_block.rst`).
signoff's routed check runs the kit's DRC and LVS on that block. A row
cell that is not in `block/felane_block.v` fails the build.

`make cross` compares one figure of each kind in signoff's
`spec/values.csv`, and one delay of `lib/felane_tt.lib`, with a hand
calculation or a second simulation (`felane/characterise/cross.py`). The
second figure never reuses the bench's measurement lines: the delay and
toggle rate come from decks that the script writes on the netlists of
`signoff extract` and reads in Python, and each band is narrower than the
row on its figure. The divide-by-two rate of hbt_latch is held against
1 / (2 t_CKQ), with t_CKQ the greatest CK to Q delay of a latch at the
loop's two loads. A cross-check that misses fails unless
`signoff/pending` lists it as `cross:NAME`. Last, it powers up one
extracted hbt_latch at tt with CK held low and D high and prints the
state that the latch reaches, as a note that gates nothing, because the
circuit has no power-up state of its own.
CI runs `.ci/run`, which installs what is missing, prints the version of
every tool and calls `make test`.

## 2 Tools

The tools below must be on PATH, and `PDK_ROOT` must point at the folder that
holds `ihp-sg13g2`.

| tool | use |
|---|---|
| signoff | the project's sign-off, whose last line is the verdict. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in `signoff/pending` |
| KLayout | layout from stick descriptions, with the kit's SG13_dev PCells at `$PDK_ROOT/ihp-sg13g2` |
| Magic, Netgen | extraction and LVS, run by signoff |
| ngspice | simulation of benches, characterisation and the terminal currents of the current check |
| OpenROAD | placement and routing of the block, with the kit's technology LEF |
| Python 3.11 | `.venv` with klayout, numpy and pytest, and `.venv-hdl21` with hdl21 and ihp-hdl21 |

Both venvs are made by `make setup` from `requirements.txt` and
`felane/schematic/requirements.txt`, where every package is pinned. Python
3.11 is taken from PATH, or from `$PYENV_ROOT/versions` when no pyenv shim
resolves (CI runs with an empty HOME).

## 3 Repository

The repository is laid out as given in the following table.

| path | contents |
|---|---|
| `felane/template.py` | lane template numbers |
| `felane/schematic/` | one Hdl21 module per leaf and the SPICE exporter, run in `.venv-hdl21` |
| `felane/sticks/` | one stick description per leaf (TOML), wired on template tracks as `doc/stick_format.rst` describes |
| `felane/layout/` | stick reader with its track claims, converter, current check, kit rule values, LEF writer, routed-block GDS merge and route summary |
| `felane/characterise/` | terminal currents at the stress corners (`currents.py`, with port roles in `currents.toml`), the stress bench that signoff runs (`stress.py`), the characteriser with its Liberty writer and reader (`liberty.py`), the Verilog writer (`verilog.py`) and the cross-checks (`cross.py`) |
| `block/` | structural netlist of the routed block and its OpenROAD script |
| `benches/` | SPICE decks, named after the circuit they test |
| `cells/` | committed SPICE netlists, copied from `build/cells` by `make update-views` |
| `lef/` | committed site and cell LEF, copied from `build/lef` by `make update-views` |
| `lib/` | committed Liberty files of tt, slow and fast, copied from `build/lib` by `make update-views` |
| `verilog/` | committed Verilog models, copied from `build/verilog` by `make update-views` |
| `signoff/` | `felane.toml`, `felane.limits.toml` (locked copy) and `pending` |
| `tests/` | pytest, with `tests/cases`, `tests/fixtures` and `tests/faults` |
| `doc/` | datasheet pages in reStructuredText; `template.rst` is generated into `build/doc` by `make doc-template` and copied by `make update-views` |

## 4 Cells

The cells drawn so far are listed in the following table. What is not met
or not built yet stands in `signoff/pending`, a row each.

| cell | function | drawn checks |
|---|---|---|
| bias_mirror | VBN source: the 50 uA reference from VCC into a diode-connected sg13_lv_nmos of a fifth of a tail slice over five slice resistors, and a 44.3 um2 MOS capacitor of 14 fingers on VBN | drc, abutment, lvs, pex, lef, original and routed pass; its bench stands in for logic, and its compliance row stands in `signoff/pending` |
| cml_buf_x1 | buffer, L1 in and out, active-inductor loads, 4 tail slices of 0.25 mA and a tail bleed, signed off on RC extraction | drc, abutment, lvs, pex, lef, original and routed pass; logic and liberty pass at tt, slow and fast, and arcs but for the slow pin capacitance of A and A_N; every specification row is judged and met at the benches' loads (section 5) |
| cml_buf_x2 | buffer, L1 in and out, one Nx = 1 npn13G2 a branch in the pair and in the loads, Rf about 35 ohm, 8 tail slices of 0.25 mA and a tail bleed, drawn for the least output wiring, signed off on RC extraction | drc, abutment, lvs, pex, lef, original and routed pass; logic and liberty pass at tt, slow and fast, and arcs but for the slow pin capacitance of A and A_N; every specification row is judged and met at the benches' loads (section 5) (`doc/design_review.rst`, section 14) |
| hbt_latch | latch, D and Q at L0, CK at L1, transparent while CK is high, data and storage pairs on a clock pair whose two tail halves of 2 slices meet through a 240 ohm rppd, rppd loads and a tail bleed, signed off on RC extraction | drc, abutment, lvs, pex, lef, original and routed pass; logic and liberty pass at tt, slow and fast, and arcs but for the pulse width of CK; every locked row is met, and the project's high-margin row at slow stands in `signoff/pending` (`doc/design_review.rst`, section 15) |
| lane_tap | substrate tie, rail stacks to Metal5 and TopMetal1, 9 x 26.5 um MIM decoupling | drc, abutment, lvs, pex, lef, original and routed pass; its decoupling row passes, and its bench stands in for logic |
| qcml_latch | latch, D and Q at L1, CK at L2, transparent while CK is high, sg13_lv_nmos clock switches of 20 um with rhigh shunts steering 6 tail slices between an input pair and a cross-coupled pair, active-inductor loads (RL about 74 ohm, Rf about 250 ohm) with rhigh bleeds and a tail bleed, four cap_cmim of about 2.35 fF from each pair's emitter node to the bases of the other pair; two rows tall, a block-class cell, signed off on RC extraction | drc, lvs, pex, lef, original and routed pass; every locked row is met, and the peak swing with data that repeats (qcml_latch_repeat) too; its settled swing at fast, its toggle cross-check and its Liberty and Verilog, and so logic, liberty and arcs, stand in `signoff/pending` (`doc/design_review.rst`, section 16) |

The bleed of each active-inductor load, about 0.11 mA at tt, is an rhigh
resistor (about 16.5 kOhm in 5 um) rather than rppd, which would need about
32 um of 0.5 um wide poly in a 30.24 um row. The architecture names rppd
and rsil for resistors, so this is a departure. The rhigh temperature
coefficient moves the bleed by about 30% over -40 C to 125 C, and by the
swing formula VT ln(1 + I/Ibl) that moves the swing by about 6 mV. The
bleed is larger than the architecture's 0.1 mA because a larger bleed
lowers the settled low level at the same swing, which the cold low-level
margin needs (`doc/design_review.rst`, section 10).

cml_buf_x2 departs from the architecture's sizing in two ways, both set
on its RC netlist. Its Rf is about 35 ohm rather than 300 ohm, because at
2 mA the loads peak and the peak swing row at slow and -40 C leaves no room
for the 25 mV cold low margin with the larger Rf. Its bleeds are 3.5 um of
rhigh, about 0.15 mA a side, which lowers the high level and keeps the
forward Vbc of a driven twin under 0.35 V at slow and -40 C
(`doc/design_review.rst`, section 14).

hbt_latch degenerates its clock pair, which the architecture does not
name. Its tail is split into two halves of two slices, one under each
clock emitter, joined by an rppd of about 240 ohm. Without it, the storage
pair's emitter node, which floats up while the latch is open, kicked both
outputs at every clock edge, and the peak swing reached 403 mV at slow
against 320 mV (`doc/design_review.rst`, section 15.1).

cml_buf_x1 also bleeds its tail node to VEE through the same rhigh, which
the architecture's device list does not name. With the bias off and no
slice current, the tail would otherwise float to one small-current Vbe
below the inputs, which put up to 1.71 V on the slices against their
1.50 V limit (design review, finding F3). The bleed holds every slice under
that limit at 2.835 V over tt, slow and fast and -40 C to 125 C, with the
figures and the run that made them in `doc/design_review.rst`, section 10.
An rhigh is used because it is the one resistor of the right value that
fits beside the output bleeds, with their implants merged. Thick-oxide
slices would have needed their own VBN in every row.

## 5 Benches

The benches of `signoff/felane.toml` are listed in the following table.
Every deck takes the corner, the supply and the extracted cells from
signoff, and drives L1 from a replica npn13G2 at 1 mA at the run's own
temperature. VBN comes from the extracted bias_mirror with its 50 uA
reference from VCC, in the decks and in the fixture of cml_buf_x1's logic
check. The hbt_latch decks that start with the supply on and the
hbt_latch fixture of the logic and arcs checks set a nodeset near the
operating point, on VBN and in the normal stress deck on the replica's
emitter too, because from all nodes at 0 V their operating point ends in
npn13G2 self-heating NaN. qcml_latch's normal stress deck shunts every
node with 1 Tohm (`.option rshunt`) for the same reason, and the bias-off
decks of both latches set VBN to 0 V, where it rests with no reference. A `command` bench names in its `cell` key every cell
that its decks use, because signoff hands it only the netlists of those
cells.

| bench | deck | figures |
|---|---|---|
| cml_buf_x1 | `benches/cml_buf_x1.sp` | swing_mv, settled_swing_mv, tail_ma, delay_ps, toggle_ghz, low_margin_mv, high_margin_mv |
| cml_buf_x1_stress | `felane/characterise/stress.py` on `benches/cml_buf_x1_stress.sp`, `cml_buf_x1_bias_off.sp` and `cml_buf_x1_late_reference.sp` | vce_max_v, vce_dc_v, vbe_rev_v, vbc_fwd_v, mos_max_v, mos_off_v |
| cml_buf_x2 | `benches/cml_buf_x2.sp` | swing_mv, settled_swing_mv, tail_ma, tail_bleed_ma, delay_ps, toggle_ghz, low_margin_mv, high_margin_mv |
| cml_buf_x2_stress | `felane/characterise/stress.py` on `benches/cml_buf_x2_stress.sp`, `cml_buf_x2_bias_off.sp` and `cml_buf_x2_late_reference.sp` | vce_max_v, vce_dc_v, vbe_rev_v, vbc_fwd_v, mos_max_v, mos_off_v |
| hbt_latch | `benches/hbt_latch.sp` | swing_mv, settled_swing_mv, tail_ma, delay_ps, toggle_ghz, low_margin_mv, high_margin_mv |
| hbt_latch_stress | `felane/characterise/stress.py` on `benches/hbt_latch_stress.sp`, `hbt_latch_bias_off.sp` and `hbt_latch_late_reference.sp` | vce_max_v, vce_dc_v, vbe_rev_v, vbc_fwd_v, mos_max_v, mos_off_v |
| qcml_latch | `benches/qcml_latch.sp` | swing_mv, settled_swing_mv, tail_ma, delay_ps, toggle_ghz, low_margin_mv, high_margin_mv |
| qcml_latch_repeat | `benches/qcml_latch_repeat.sp` | swing_mv, stored_wrong |
| qcml_latch_stress | `felane/characterise/stress.py` on `benches/qcml_latch_stress.sp`, `qcml_latch_bias_off.sp` and `qcml_latch_late_reference.sp` | vce_max_v, vce_dc_v, vbe_rev_v, vbc_fwd_v, mos_max_v, mos_off_v |
| bias_mirror | `felane/characterise/stress.py` on `benches/bias_mirror.sp` and `bias_mirror_kick.sp` | slice_ua, slice_spread_pct, vbn_settle_ns, vbn_kick_pct, mos_max_v |
| lane_tap | `benches/lane_tap.sp` | decap_pf |

The swing rows are measured with each output of a buffer driving two
inputs of a further copy of itself, from a straight 8 ps ramp. A
cml_buf_x1 output with wiring alone on it, such as the Liberty's least
load of 4 fF, overshoots past 320 mV at slow.

The hbt_latch deck runs a divide-by-two loop of two latches, whose slave
is the latch under test and drives the master's D and the D of a third
latch, both on the opposite phase. Swing, settled levels, tail current and
CK to Q delay are read from the slave at a 1 GHz clock. The loop is then
clocked at each frequency of a fixed list from 10 to 100 GHz for 16
periods, and divides when over the last 8 periods Q - Q_N crosses zero
once a period and reaches half the settled swing in every period.
toggle_ghz is the highest frequency below the first that fails.

The qcml_latch deck runs the same loop of three qcml_latch with D at L1
and CK at L2, over a fixed list from 10 to 120 GHz. Its stress decks
clock it at L2 from sources, because no cell of the library drives L2 yet.
`signoff sim signoff/felane.toml qcml_latch --corner tt --schematic`
runs the deck on the schematic, and `felane/study/qcml_wiring.py` writes a
study netlist with wiring estimates, which `-D qcml_schematic=PATH` puts
in place of the committed schematic (`doc/design_review.rst`, section 16).

The qcml_latch_repeat deck drives D of one qcml_latch from a cml_buf_x1
at L1 with the data 1, 1, 0, 0, 1, moving in the middle of each hold
phase of a 300 ps L2 clock, with the load of the qcml_latch deck. The
latch then opens with D equal to its stored Q as well as opposite, which
the divide-by-two loop never does. swing_mv is the peak-to-peak of each
output from the second opening edge on, at a largest step of 0.5 ps, and
stored_wrong counts the bits not held 20 ps before each closing edge.

bias_mirror's decks feed a row of eight extracted cml_buf_x1 from one
bias_mirror. The first runs one transient from zero. VCC and the reference
ramp up together in 10 ns, and then the slice drains of the row move
slowly from 1.0 V down to 0.25 V, up to 1.25 V and back. slice_ua is a
cell's current out of VEE less its three bleeds, over four, where its tail
node crosses 0.6 V, averaged over the falling and the rising crossing.
slice_spread_pct is the greatest less the least slice current of the row
at 0.3 V and 1.2 V, over the mean at 0.6 V. vbn_settle_ns is the last
time after the start of the ramp at which VBN lies more than 1% from its
settled value. The second deck starts the row from its operating point
and toggles the whole row at 1 GHz for five periods at a 1 ps step.
vbn_kick_pct is the largest excursion of VBN from its value before the
first edge, in percent of it, and mos_max_v the highest voltage of
bias_mirror's own devices.

The hbt_latch stress decks clock the latch at 1 GHz, with D at L0
following VCC, so that each stored value is held both with D equal to it
and with D opposite. The normal deck drives two further hbt_latch on the
opposite phase. Its operating points take every latch open, because an
operating point from scratch stops between the two states of a closed
latch at slow and 125 C, and the held state mirrors the open one. In the
bias-off and late-reference decks a master hbt_latch drives the latch
under test, whose clock comes from a cml_buf_x1 on the same VBN. The
searches cover every device of hbt_latch and bias_mirror, and the clock
buffer is left to its own bench.

The stress benches and bias_mirror are `command` benches. Their script reads
the extracted netlist that signoff hands it, writes each deck with one
search line for every device and terminal pair (Vgs, Vds and Vgd of every sg13_lv_nmos;
Vce, reverse Vbe and forward Vbc of every npn13G2), includes signoff's
header and runs ngspice. Every searched transient steps at 1 ps or less,
and the script refuses a search that follows a coarser one.

## 6 Other runs

`make budget` times one ngspice transient of the extracted cml_buf_x1 and
one kit DRC on two cores (see `doc/ci_budget.rst`).
`bash felane/study/vbe_replica.sh` prints the npn13G2 Vbe at 1 mA over the
HBT corners and -40, 25 and 125 C.
`ngspice -b benches/follower_slice_bias_off.sp`, with the kit's `.spiceinit`
beside it, prints the slice Vds of a follower tail with the bias off.
`.venv/bin/python -m felane.study.slice_compliance` prints the current of
one tail slice on the bias_mirror schematic at drains of 0.3, 0.6 and
1.2 V, for slice sizes given with `--width`, `--length` and `--fingers`;
`--sweep` runs 64 slice forms, sg13_lv_nmos and sg13_hv_nmos with and
without degeneration, and prints the table of `doc/design_review.rst`,
section 11.
`bash felane/study/stress_at.sh MOS RES HBT TEMP DECK...` runs stress decks
of cml_buf_x1 at 2.835 V at any mix of kit corners, such as hbt bcs with
res wcs, which no locked corner pairs.
`.venv/bin/python -m felane.study.buffer_ring --extracted build/characterise/extracted --corners tt slow --work build/study/buffer_ring`
runs a ring of four extracted cml_buf_x2 with crossed feedback at each
corner and prints its stage delay (the period over eight) and swing. From
one further run at each corner it prints the fanout-4 delay of cml_buf_x2
beside the fanout-2 delay of cml_buf_x1, and from the extracted netlist
the wire capacitance of each cml_buf_x2 output and the wire resistance
from its load to the pin. It fails unless the ring stage at tt lies within
10% of the middle-stage delay of an open chain of five cml_buf_x2.

## 7 Specification limits

The specification's limits in `signoff/felane.limits.toml` are a locked copy.
A developer refreshes it with `rsync -rl --exclude pending ../shared/lock/ .`,
and CI never does.
