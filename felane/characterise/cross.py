# ----------------------------------------------------------------------------
# felane/characterise/cross.py
# Cross-checks of signoff's figures
# ----------------------------------------------------------------------------
#
# Each check compares one kind of figure, read at one point from signoff's
# spec/values.csv or from the tt Liberty file, with a hand calculation or a
# second simulation that shares none of the figure's measurement lines.
# Every band is narrower than the figure's row, so a figure that the row
# passes can still miss. A check that misses fails unless signoff/pending
# lists it as cross:NAME, and a listed check that is met fails too.

import argparse
import ast
import collections
import concurrent.futures
import csv
import math
import os
import re
import sys

import numpy

from felane.characterise import liberty, read_toml
from felane.characterise.corners import CORNERS, NGSPICE_ERROR, kit_ngspice, model_lines, run_ngspice, spiceinit
from felane.layout import sizes
from felane.study import series_resistance, slice_compliance

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GENERATOR = "felane/characterise/cross.py"
COLUMNS = ("row", "where", "value", "unit", "netlist")
PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|[^\s']+)")

# ----------------------------------------------------------------------------
# Kit values for the hand calculations
# ----------------------------------------------------------------------------

BOLTZMANN_Q   = 8.617333e-5       # V/K
EPSILON_0     = 8.8541878e-12     # F/m
RPPD_SHEET    = 260.0             # ohm/sq, res_typ
RPPD_WIDEN    = 0.012             # um, subcircuit 0.006 and model xw 0.006
RPPD_HEAD     = 35.0              # ohm um a head, rzspec
RHIGH_SHEET   = 1360.0            # ohm/sq, res_typ
RHIGH_NARROW  = 0.08              # um, subcircuit 0.04 and model xw -0.04
RHIGH_HEAD    = 80.0              # ohm um a head, rzspec
RHIGH_TC1     = -2300e-6          # 1/K about 27 C
CMIM_AREA     = 1.5e-3            # pF/um2, cap_typ
CMIM_EDGE     = 40e-6             # pF/um, CJSW

# Model cards: RE of the npn13G2 VBIC card, TOXO and EPSROXO of the
# sg13_lv_nmos PSP card, with their corner factors
HBT_CARD      = ("sg13g2_hbt_mod.lib", "npn13G2", "npn13G2_NX_vbic")
HBT_CORNERS   = ("cornerHBT.lib", "hbt")
MOS_CARD      = ("sg13g2_moslv_parm.lib", None, "sg13g2_lv_nmos_psp")
MOS_CORNERS   = ("cornerMOSlv.lib", "mos")

# ----------------------------------------------------------------------------
# Committed cells and benches
# ----------------------------------------------------------------------------

BUFFER        = ("cells/cml_buf_x1.spice", "cml_buf_x1")
MIRROR        = ("cells/bias_mirror.spice", "bias_mirror")
TAP           = ("cells/lane_tap.spice", "lane_tap")
MIRROR_BENCH  = "benches/bias_mirror.sp"
OUTPUTS       = ("Y", "Y_N")
REFERENCE     = 50e-6             # A

# Cells whose slow input capacitance stands in for signoff's arcs item
CAPACITANCE_CELLS = ("cml_buf_x1", "cml_buf_x2")

# Tail slice and reference device in the committed schematics
SLICE_DEVICE     = ("cells/cml_buf_x1.spice", "cml_buf_x1", "m1")
REFERENCE_DEVICE = ("cells/bias_mirror.spice", "bias_mirror", "mref")

# Stress point of the bias-off rows
STRESS_VDD    = 2.835
STRESS_TEMP   = 125

# ----------------------------------------------------------------------------
# Second buffer deck
# ----------------------------------------------------------------------------

PERIODS       = 16                # of every buffer run
LATE          = 6                 # last periods read for the swing
SLOW_RATE     = 1e9               # Hz, reference swing and delay
SLOW_STEP     = 1e-12             # s, see below
FAST_POINTS   = 200               # time steps a period at the found rate
ABOVE         = 1.25              # second rate over the found one
REACH         = 0.8               # of the 1 GHz swing
EDGE          = 8e-12             # s, or a quarter period
HIGH_OFFSET   = 0.05              # V above VCC less the replica Vbe
LOW_OFFSET    = -0.20
WAVE          = ("v(a)", "v(a_n)", "v(y)", "v(y_n)")

# ----------------------------------------------------------------------------
# Liberty delay deck
# ----------------------------------------------------------------------------

# A to Y rising at tt is read at the largest grid slew and the least load,
# where it lies about 2.4 ps above the falling delay, so that a swapped edge
# falls outside the band as well as a factor of 2.
LIBERTY_TT    = "lib/felane_tt.lib"
LIBERTY_SLOW  = "lib/felane_slow.lib"
CAP_POINTS    = 11                # bias points along the legal pair's swing
CAP_FREQUENCY = 1e9               # Hz
CAP_LOAD      = 16e-15            # F on each output, the middle load of the grid
ARC_DECK      = "benches/cml_buf_x1_arc.sp"
ARC_POINT     = (36e-12, 4e-15)   # s and F
ARC_FIGURES   = ("diff_delay_ps", "a_at_cross_v", "y_at_cross_v", "y_start_v", "y_end_v", "y_slew_ps")
SLEW_SPAN     = 0.6               # 20% to 80%

# ----------------------------------------------------------------------------
# Latch deck
# ----------------------------------------------------------------------------

# One hbt_latch at each of the divide-by-two loop's loads: the master's, one
# D input on the opposite phase, and the slave's, two. CK is high at the
# operating point, falls at 0.25 ns, D moves at 0.5 ns and CK opens the
# latch again at 0.75 ns, and once more a nanosecond later with D back.
LATCH         = "hbt_latch"
LATCH_LOADS   = {"qa": 1, "qb": 2}

# Drive levels of each latch as (data low, data high, clock low, clock
# high), each an offset and the vbe count below VCC: hbt_latch has D at
# L0 and CK at L1, qcml_latch D at L1 and CK at L2.
LATCH_LEVELS  = {
    "hbt_latch":  ((-0.25, 0), (0.0, 0), (-0.20, 1), (0.05, 1)),
    "qcml_latch": ((-0.20, 1), (0.05, 1), (0.05, 2), (0.55, 2)),
}
LATCH_PERIOD  = 1e-9              # s
LATCH_STEP    = 1e-12             # s
LATCH_OPENS   = (0.75e-9, 1.75e-9)
DATA_LOW      = -0.25             # V from VCC, L0
LATCH_WAVE    = ("v(ck)", "v(ck_n)", "v(qa)", "v(qa_n)", "v(qb)", "v(qb_n)")

# One hbt_latch powered up with its clock low: VCC and the reference ramp
# up together from 0 V, CK and CK_N follow VCC at the clock's low level and
# D at its high level. The latch has no power-up state of its own, so the
# state it reaches is printed and gates nothing.
POWERUP_RAMP  = 1e-9              # s
POWERUP_STOP  = 60e-9             # s
POWERUP_STEP  = 10e-12            # s
POWERUP_LOAD  = 16e-15            # F on Q and on Q_N
POWERUP_LEVEL = 50.0              # mV of Q - Q_N, either way, for a state

# The toggle rate may lie 4/3 either way of 1 / (2 t_CKQ). From 30 GHz up
# the bench's list steps by a sixth of the rate or less, and near its limit
# the loop divides with less than its full swing, which the hand rule leaves
# out. A factor of 2 either way lies outside.
LATCH_FACTOR  = 4 / 3

# Pulse width: stands in for signoff's arcs item, whose pulse rises for the
# width alone and so never crosses 50% while the width is under its ramp.
# Two copies store 1, see D fall while closed and get one CK pulse. The
# first pulse is 2 ps wider at 50% than the Liberty width and must store 0,
# the second peaks at 40% of the clock swing and must leave the 1 standing.
PULSE_SLEW    = 12e-12            # s, 20-80%, the constraint point
PULSE_CLOSE   = 0.2e-9            # s, CK falls
PULSE_DATA    = 0.4e-9            # s, D falls
PULSE_AT      = 0.6e-9            # s, middle of each pulse
PULSE_STOP    = 0.8e-9            # s
PULSE_WIDER   = 2e-12             # s over the Liberty width
PULSE_LOW     = 0.4               # peak of the second pulse, of the swing
PULSE_SETTLED = 0.1               # V of Q_N - Q, either way, at the end
PULSE_WAVE    = ("v(qw)", "v(qw_n)", "v(qs)", "v(qs_n)")

# The 1 GHz run steps at 1 ps, not at a hundredth of its period: at 10 ps
# the tt swing of Y over the last six periods read 315 mV, against 287 mV
# at 1 ps and 0.5 ps, which would move the 80% mark of the toggle check.


class CrossError(Exception):
    pass


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

def ratio_band(low, high):
    return lambda against: (low * against, high * against)


def absolute_band(margin):
    return lambda against: (against - margin, against + margin)


def delay_band(against):
    """10% or 0.3 ps of the second deck's delay, whichever is larger."""
    margin = max(0.10 * against, 0.3)
    return against - margin, against + margin


def factor_band(factor):
    """From the second figure over factor to the second figure times factor."""
    return lambda against: (against / factor, against * factor)


def toggle_band(rate):
    """Found rates accepted when Y stops reaching 80% at this rate."""
    return rate / ABOVE, rate


Check = collections.namedtuple("Check", "row where band")

CHECKS = {
    "cml_buf_x1_delay":             Check("cml_buf_x1_delay", "tt", delay_band),
    "cml_buf_x1_toggle":            Check("cml_buf_x1_toggle", "tt", toggle_band),
    "cml_buf_x1_swing_settled":     Check("cml_buf_x1_swing_settled", "tt", ratio_band(0.90, 1.10)),
    "cml_buf_x1_tail":              Check("cml_buf_x1_tail", "tt", ratio_band(0.90, 1.10)),
    "cml_buf_x1_mos_bias_off_tail": Check("cml_buf_x1_mos_bias_off", "fast temp=%g vdd=%g" % (STRESS_TEMP, STRESS_VDD),
                                          absolute_band(0.03)),
    "bias_mirror_slice":            Check("bias_mirror_slice", "tt", ratio_band(0.97, 1.03)),
    "bias_mirror_compliance":       Check("bias_mirror_compliance", "tt", ratio_band(0.85, 1.15)),
    "bias_mirror_startup":          Check("bias_mirror_startup", "tt", ratio_band(0.75, 1.25)),
    "lane_tap_decoupling":          Check("lane_tap_decoupling", "tt", ratio_band(0.95, 1.05)),
    "cml_buf_x1_liberty_delay":     Check("cml_buf_x1_delay", "tt", delay_band),
    "cml_buf_x1_pin_capacitance":   Check(None, "slow", ratio_band(0.85, 1.15)),
    "cml_buf_x2_pin_capacitance":   Check(None, "slow", ratio_band(0.85, 1.15)),
    "hbt_latch_toggle":             Check("hbt_latch_toggle", "tt", factor_band(LATCH_FACTOR)),
    "qcml_latch_toggle":            Check("qcml_latch_toggle", "tt", factor_band(LATCH_FACTOR)),
}


def in_band(name, value, against):
    low, high = CHECKS[name].band(against)
    return low <= value <= high


def greatest(values):
    return max(values)


def result(name, value, against, met, rule):
    return {"name": name, "value": value, "against": against, "met": met, "rule": rule}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_values(path):
    """{(row, where): [values]} from signoff's spec/values.csv, in the order printed."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or any(column not in reader.fieldnames for column in COLUMNS):
                raise CrossError("%s: columns are %s, not %s" % (path, reader.fieldnames, ", ".join(COLUMNS)))
            values = {}
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise CrossError("%s, line %d: value '%s' is not a number" % (path, number, line["value"]))
                if not math.isfinite(value):
                    raise CrossError("%s, line %d: value is %s" % (path, number, line["value"]))
                values.setdefault((line["row"], line["where"]), []).append(value)
    except FileNotFoundError:
        raise CrossError("%s: no such file" % path)
    return values


def figures(values, row, where, path, count=None):
    found = values.get((row, where))
    if not found:
        raise CrossError("%s holds no value of row %s at %s" % (path, row, where))
    if count is not None and len(found) != count:
        raise CrossError("%s holds %d values of row %s at %s, not %d" % (path, len(found), row, where, count))
    return found


def read_figures(text, names, where):
    """Values printed as NAME = NUMBER by one of the project's own decks."""
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise CrossError("%s: ngspice reports '%s'" % (where, line.strip()))
    try:
        return liberty.read_figures(text, names, where)
    except liberty.CharacteriseError as error:
        raise CrossError(str(error))


def corner(limits_path, name):
    """vdd, temperature and vbe of a locked corner."""
    limits = read_toml(limits_path, CrossError)
    for entry in limits.get("corner", []):
        if entry.get("name") == name:
            return entry["vdd"], entry["temp"], entry["params"]["vbe"]
    raise CrossError("%s has no corner %s" % (limits_path, name))


# ----------------------------------------------------------------------------
# Committed schematics
# ----------------------------------------------------------------------------

def schematic(path, cell):
    """{device: (model, params, nodes)} of one committed subcircuit."""
    try:
        with open(os.path.join(ROOT, path)) as handle:
            return sizes.instances(handle.read(), cell, with_nodes=True)
    except FileNotFoundError:
        raise CrossError("%s: no such file" % path)
    except (sizes.SizeError, ValueError) as error:
        raise CrossError("%s: %s" % (path, error))


def size(path, device, params, key, default=None):
    """One size of a schematic device in SI units."""
    text = params.get(key, default)
    if text is None:
        raise CrossError("%s: %s has no %s" % (path, device, key))
    try:
        return sizes.value(text, key)
    except sizes.SizeError as error:
        raise CrossError("%s: %s: %s" % (path, device, error))


def only(path, devices, model, test, what):
    found = [name for name, (kind, _, nodes) in sorted(devices.items()) if kind == model and test(nodes)]
    if len(found) != 1:
        raise CrossError("%s: %d devices are %s, not one" % (path, len(found), what))
    return found[0]


def aspect(path, cell, device):
    """W over L of one sg13_lv_nmos of a committed schematic."""
    devices = schematic(path, cell)
    if device not in devices:
        raise CrossError("%s: %s has no device %s" % (path, cell, device))
    model, params, _ = devices[device]
    if model != "sg13_lv_nmos":
        raise CrossError("%s: %s is a %s, not an sg13_lv_nmos" % (path, device, model))
    return size(path, device, params, "w") / size(path, device, params, "l")


def mirror_ratio(slice_device=SLICE_DEVICE, reference_device=REFERENCE_DEVICE):
    """The slice's W/L over the reference device's."""
    return aspect(*slice_device) / aspect(*reference_device)


def gate_devices(path, devices, gate="VBN"):
    """Every sg13_lv_nmos whose gate is on one net."""
    found = [name for name, (model, _, nodes) in sorted(devices.items())
             if model == "sg13_lv_nmos" and len(nodes) == 4 and nodes[1] == gate]
    if not found:
        raise CrossError("%s: no sg13_lv_nmos has its gate on %s" % (path, gate))
    return found


def gate_area(path, devices):
    """W x L x m summed over the devices gated by VBN, in m2."""
    total = 0.0
    for name in gate_devices(path, devices):
        params = devices[name][1]
        total += size(path, name, params, "w") * size(path, name, params, "l") * size(path, name, params, "m", "1")
    return total


def tail_slices(path=BUFFER[0], cell=BUFFER[1]):
    """Slice names, their shared drain node and the slice device's sizes."""
    devices = schematic(path, cell)
    names = gate_devices(path, devices)
    drains = {devices[name][2][0] for name in names}
    if len(drains) != 1:
        raise CrossError("%s: the slices drain to %s, not to one tail node" % (path, ", ".join(sorted(drains))))
    first = devices[names[0]][1]
    keys = ("w", "l", "ng", "m")
    for name in names[1:]:
        if any(size(path, name, devices[name][1], key, "1") != size(path, names[0], first, key, "1") for key in keys):
            raise CrossError("%s: slice %s differs in size from %s" % (path, name, names[0]))
    return names, drains.pop(), devices


def output_parts(devices, output, path=BUFFER[0]):
    """Load rppd, load npn13G2 and bleed rhigh of one output."""
    load = only(path, devices, "rppd", lambda nodes: output in nodes[:2], "rppd loads on %s" % output)
    ends = devices[load][2][:2]
    emitter = ends[1] if ends[0] == output else ends[0]
    hbt = only(path, devices, "npn13G2", lambda nodes: len(nodes) == 4 and nodes[2] == emitter,
               "npn13G2 with the emitter %s" % emitter)
    bleed = only(path, devices, "rhigh", lambda nodes: output in nodes[:2], "rhigh bleeds on %s" % output)
    return load, hbt, bleed


# ----------------------------------------------------------------------------
# Kit model cards
# ----------------------------------------------------------------------------

def evaluate(text, names):
    """A model-card expression of numbers, names and + - * / **."""
    try:
        tree = ast.parse(text.strip("'\" ").lower(), mode="eval")
    except SyntaxError:
        raise CrossError("model expression '%s' is not arithmetic" % text)
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                 ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise CrossError("model expression '%s' names %s, which is not known" % (text, node.id))
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        raise CrossError("model expression '%s' is not arithmetic" % text)

    return value(tree)


def kit_lines(name):
    path = os.path.join(kit_ngspice(), "models", name)
    try:
        with open(path, errors="replace") as handle:
            return path, handle.read().splitlines()
    except FileNotFoundError:
        raise CrossError("%s: no such file" % path)


def corner_params(library, section):
    """Numeric .param values of one section of a kit corner library."""
    path, lines = kit_lines(library)
    found = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
        elif head == ".endl":
            inside = False
        elif inside and head == ".param":
            for key, text in PARAMETER.findall(line):
                try:
                    found[key.lower()] = float(text.strip("'"))
                except ValueError:
                    pass
    if not found:
        raise CrossError("%s has no section %s" % (path, section))
    return found


def model_card(library, subckt, model):
    """{parameter: text} of one .model statement, inside a subcircuit if named."""
    path, lines = kit_lines(library)
    inside = subckt is None
    card = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if subckt is not None and head == ".subckt" and len(words) > 1:
            inside = words[1] == subckt
        elif head == ".ends":
            inside = subckt is None
        if card is not None:
            if head.startswith("+"):
                card.append(line[line.index("+") + 1:])
                continue
            break
        if inside and head == ".model" and len(words) > 1 and words[1] == model:
            card = [" ".join(words[3:])]
    if card is None:
        raise CrossError("%s has no model %s%s" % (path, model, " in %s" % subckt if subckt else ""))
    return {key.lower(): text for key, text in PARAMETER.findall(" ".join(card))}


def card_value(card, key, names, where):
    if key not in card:
        raise CrossError("%s has no parameter %s" % (where, key))
    return evaluate(card[key], names)


def emitter_ohm(nx, temp, corner_name="tt"):
    """RE of the npn13G2 VBIC card at one temperature, (T / TNOM)^XRE."""
    library, subckt, model = HBT_CARD
    card = model_card(library, subckt, model)
    names = dict(corner_params(HBT_CORNERS[0], CORNERS[corner_name][HBT_CORNERS[1]]), nx=nx)
    where = "%s %s" % (library, model)
    resistance = card_value(card, "re", names, where)
    nominal = card_value(card, "tnom", names, where)
    exponent = card_value(card, "xre", names, where)
    return resistance * ((temp + 273.15) / (nominal + 273.15)) ** exponent


def oxide_f_per_m2(corner_name="tt"):
    """EPSROXO x eps0 / TOXO of the sg13_lv_nmos PSP card."""
    library, subckt, model = MOS_CARD
    card = model_card(library, subckt, model)
    names = corner_params(MOS_CORNERS[0], CORNERS[corner_name][MOS_CORNERS[1]])
    where = "%s %s" % (library, model)
    return card_value(card, "epsroxo", names, where) * EPSILON_0 / card_value(card, "toxo", names, where)


# ----------------------------------------------------------------------------
# Extracted netlists
# ----------------------------------------------------------------------------

Extracted = collections.namedtuple("Extracted", "devices resistors capacitors")


def net(node):
    """Net of an extracted node: Magic writes NET__suffix for every terminal."""
    return node.split("__")[0]


def read_extracted(path):
    """Devices, wire resistors and wire capacitors of one extracted cell."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise CrossError("%s: no such file" % path)
    devices, resistors, capacitors = [], [], []
    for words in sizes.statements(text):
        head = words[0].lower()
        if head.startswith("."):
            continue
        if head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise CrossError("%s: device line '%s' has no nodes" % (path, " ".join(words)))
            devices.append((nodes[-1].lower(), nodes[:-1]))
        elif head[0] in "rc":
            if len(words) != 4:
                raise CrossError("%s: '%s' is not NAME NODE NODE VALUE" % (path, " ".join(words)))
            try:
                value = float(words[3])
            except ValueError:
                raise CrossError("%s: %s has value '%s'" % (path, words[0], words[3]))
            if not math.isfinite(value) or value <= 0:
                raise CrossError("%s: %s has value %s" % (path, words[0], words[3]))
            (resistors if head[0] == "r" else capacitors).append((words[1], words[2], value))
        else:
            raise CrossError("%s: unread line '%s'" % (path, " ".join(words)))
    if not devices:
        raise CrossError("%s: no devices" % path)
    return Extracted(devices, resistors, capacitors)


def wire_ohm(resistors, start, end):
    """Resistance between two nodes of one net through its wire resistors."""
    if start == end:
        return 0.0
    if net(start) != net(end):
        raise CrossError("%s and %s are on different nets" % (start, end))
    wires = [(a, b, value) for a, b, value in resistors if net(a) == net(start) and net(b) == net(start)]
    try:
        return float(series_resistance.between(wires, start, end))
    except (ValueError, numpy.linalg.LinAlgError):
        raise CrossError("no wire joins %s to %s" % (start, end))


def load_wire_ohm(extracted, output):
    """Wires in series with the load: load npn13G2 emitter to the rppd, rppd to the output pin."""
    loads = [nodes for model, nodes in extracted.devices if model == "rppd" and output in map(net, nodes[:2])]
    if len(loads) != 1:
        raise CrossError("extracted cml_buf_x1: %d rppd devices on %s, not one" % (len(loads), output))
    at_output, at_emitter = loads[0][:2] if net(loads[0][0]) == output else loads[0][1::-1]
    emitter = net(at_emitter)
    if not any(model == "npn13g2" and len(nodes) == 4 and nodes[2] == emitter for model, nodes in extracted.devices):
        raise CrossError("extracted cml_buf_x1: no npn13G2 has its emitter on %s" % emitter)
    return wire_ohm(extracted.resistors, at_emitter, emitter) + wire_ohm(extracted.resistors, at_output, output)


def wire_farad(extracted, name):
    """Wire capacitance from one net to every other net."""
    return sum(value for a, b, value in extracted.capacitors if (net(a) == name) != (net(b) == name))


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

def rppd_ohm(width, length):
    return RPPD_SHEET * length / (width + RPPD_WIDEN) + 2 * RPPD_HEAD / width


def rhigh_ohm(width, length, temp):
    body = RHIGH_SHEET * length / (width - RHIGH_NARROW) + 2 * RHIGH_HEAD / width
    return body * (1 + RHIGH_TC1 * (temp - 27))


def resistor_ohm(path, devices, name, temp):
    model, params, _ = devices[name]
    width = size(path, name, params, "w") * 1e6
    length = size(path, name, params, "l") * 1e6
    return rppd_ohm(width, length) if model == "rppd" else rhigh_ohm(width, length, temp)


def tail_hand_ma():
    names, _, _ = tail_slices()
    return len(names) * mirror_ratio() * REFERENCE * 1e3


def slice_hand_ua(slice_device=SLICE_DEVICE, reference_device=REFERENCE_DEVICE):
    return mirror_ratio(slice_device, reference_device) * REFERENCE * 1e6


def swing_hand_mv(vdd, temp, vbe, wire, output, corner_name="tt"):
    """Settled high less low of one output, in mV, and its terms.

    I (R_L + R_wire + r_E) + VT ln((I + I_bl) / I_bl). I is the mirrored tail
    and the tail bleed, whose node sits one vbe below the high L1 input.
    I_bl is the output bleed at the high level, one small-current Vbe and
    I_bl (R_L + R_wire + r_E) below VCC, found by iteration.
    """
    path = BUFFER[0]
    names, tail, devices = tail_slices()
    load, hbt, bleed = output_parts(devices, output)
    tail_bleed = only(path, devices, "rhigh", lambda nodes: tail in nodes[:2], "rhigh bleeds on %s" % tail)
    thermal = BOLTZMANN_Q * (temp + 273.15)
    emitter = emitter_ohm(size(path, hbt, devices[hbt][1], "Nx", "1"), temp, corner_name)
    series = resistor_ohm(path, devices, load, temp) + wire + emitter
    high_input = vdd - vbe + HIGH_OFFSET
    current = (len(names) * mirror_ratio() * REFERENCE
               + (high_input - vbe) / resistor_ohm(path, devices, tail_bleed, temp))
    bleed_ohm = resistor_ohm(path, devices, bleed, temp)
    off = 1e-4
    for _ in range(30):
        high = vdd - (vbe + thermal * math.log(off / 1e-3)) - off * series
        off = high / bleed_ohm
    swing = current * series + thermal * math.log((current + off) / off)
    return swing * 1e3, {"tail_ma": current * 1e3, "bleed_ua": off * 1e6, "load_ohm": series - wire - emitter,
                         "wire_ohm": wire, "emitter_ohm": emitter}


def mirror_bench(path=MIRROR_BENCH):
    """Row length, reference current and the end of its ramp in the bias_mirror bench."""
    try:
        with open(os.path.join(ROOT, path)) as handle:
            statements = sizes.statements(handle.read())
    except FileNotFoundError:
        raise CrossError("%s: no such file" % path)
    row = sum(1 for words in statements if words[0].lower().startswith("x") and words[-1] == BUFFER[1])
    sources = [" ".join(words[3:]) for words in statements if words[0].lower() == "iref"]
    if row == 0 or len(sources) != 1:
        raise CrossError("%s: %d cml_buf_x1 and %d iref lines, not a row and one reference" % (path, row, len(sources)))
    match = re.match(r"pwl\s*\(([^)]*)\)\s*$", sources[0], re.IGNORECASE)
    try:
        numbers = [sizes.value(word, "pwl") for word in match.group(1).split()] if match else []
    except sizes.SizeError:
        numbers = []
    if len(numbers) < 4 or len(numbers) % 2:
        raise CrossError("%s: iref is '%s', not a pwl ramp" % (path, sources[0]))
    points = list(zip(numbers[::2], numbers[1::2]))
    final = points[-1][1]
    ramp = min(time for time, value in points if value == final)
    return row, final, ramp


def settle_hand_ns(vbn, buffer_wire, mirror_wire, corner_name="tt"):
    """C_VBN x V_VBN / I_ref plus the reference ramp, in ns, and its terms."""
    row, reference, ramp = mirror_bench()
    oxide = oxide_f_per_m2(corner_name)
    buffer_area = gate_area(BUFFER[0], schematic(*BUFFER))
    mirror_area = gate_area(MIRROR[0], schematic(*MIRROR))
    gates = oxide * (mirror_area + row * buffer_area)
    wires = mirror_wire + row * buffer_wire
    settle = (gates + wires) * vbn / reference + ramp
    return settle * 1e9, {"gate_pf": gates * 1e12, "wire_pf": wires * 1e12, "row": row,
                          "oxide_ff_um2": oxide * 1e3, "ramp_ns": ramp * 1e9, "reference_ua": reference * 1e6}


def decap_hand_pf(path=TAP[0], cell=TAP[1]):
    devices = schematic(path, cell)
    total = 0.0
    for name, (model, params, _) in sorted(devices.items()):
        if model == "cap_cmim":
            width = size(path, name, params, "w") * 1e6
            length = size(path, name, params, "l") * 1e6
            total += CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)
    if total == 0:
        raise CrossError("%s: %s has no cap_cmim" % (path, cell))
    return total


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_wave(path, names=WAVE):
    """Columns of an ngspice wrdata file with one time column and a header."""
    try:
        return liberty.read_wave(path, names)
    except liberty.CharacteriseError as error:
        raise CrossError(str(error))


def crossing(times, values, after, rising):
    """First zero crossing in one direction later than after, interpolated."""
    for index in range(len(times) - 1):
        if times[index + 1] <= after:
            continue
        low, high = values[index], values[index + 1]
        if (rising and low < 0 <= high) or (not rising and low > 0 >= high):
            time = times[index] + (times[index + 1] - times[index]) * low / (low - high)
            if time > after:
                return time
    raise CrossError("no %s zero crossing after %g s" % ("rising" if rising else "falling", after))


def delays_ps(wave, after):
    """Rising and falling differential delay, from the first input edges after a time."""
    times = wave["time"]
    inputs = [a - b for a, b in zip(wave["v(a)"], wave["v(a_n)"])]
    outputs = [a - b for a, b in zip(wave["v(y)"], wave["v(y_n)"])]
    found = []
    for rising in (True, False):
        edge = crossing(times, inputs, after, rising)
        found.append((crossing(times, outputs, edge, rising) - edge) * 1e12)
    return found


def late_swing_mv(wave, period, name="v(y)", periods=PERIODS, late=LATE):
    """Peak-to-peak of one column over the last periods of a run."""
    times = wave["time"]
    if times[-1] < periods * period * (1 - 1e-6):
        raise CrossError("the run ends at %g s, before %d periods of %g s" % (times[-1], periods, period))
    start = (periods - late) * period * (1 - 1e-9)
    window = [value for time, value in zip(times, wave[name]) if time >= start]
    return (max(window) - min(window)) * 1e3


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header_lines(corner_name, temp):
    # gmin=1e-10 as the plan asks of every characterisation run: operating
    # points of decks with two or more extracted cells fail at the default.
    return model_lines(corner_name) + [".options gmin=1e-10", ".temp %g" % temp]


def run_deck(folder, text, where):
    """ngspice output of one deck in its own folder; an error line or status fails."""
    os.makedirs(folder, exist_ok=True)
    for name, content in ((".spiceinit", spiceinit()), ("deck.sp", text)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(content)
    status, output = run_ngspice(folder, "deck.sp")
    with open(os.path.join(folder, "ngspice.out"), "w") as handle:
        handle.write(output)
    for line in output.splitlines():
        if NGSPICE_ERROR.search(line):
            raise CrossError("%s: ngspice reports '%s'" % (where, line.strip()))
    if status != 0:
        raise CrossError("%s: ngspice exited with %d" % (where, status))
    return output


def replica_deck(corner_name, temp, vdd, hbt_params):
    sizes_text = " ".join("%s=%s" % (key, hbt_params[key].strip("'\"")) for key in ("Nx", "le", "we"))
    lines = ["* replica npn13G2 at 1 mA, written by %s" % GENERATOR] + header_lines(corner_name, temp)
    lines += ["vcc VCC 0 %g" % vdd, "irep rep 0 1m", "xrep VCC VCC rep 0 npn13G2 %s" % sizes_text,
              ".control", "op", "let vbe = v(vcc) - v(rep)", 'echo "vbe_v = $&vbe"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vbn_deck(corner_name, temp, vdd):
    lines = ["* bias_mirror schematic, VBN at 50 uA, written by %s" % GENERATOR] + header_lines(corner_name, temp)
    lines += [".include %s" % os.path.join(ROOT, MIRROR[0]), "vcc VCC 0 %g" % vdd, "iref VCC VBN %g" % REFERENCE,
              "xbm VBN VCC 0 bias_mirror", ".control", "op", "let vbn = v(vbn)", 'echo "vbn_v = $&vbn"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(points):
    words = ["%.9g %.9g" % point for point in points]
    return ["+ " + " ".join(words[start:start + 6]) for start in range(0, len(words), 6)]


def buffer_deck(extracted, corner_name, temp, vdd, vbe, rate, step):
    """cml_buf_x1 at fanout 2 on the extracted netlists, toggled PERIODS times."""
    period = 1 / rate
    edge = min(EDGE, period / 4)
    high, low = vdd - vbe + HIGH_OFFSET, vdd - vbe + LOW_OFFSET
    drive, inverse = [(0.0, low)], [(0.0, high)]
    for number in range(PERIODS):
        rise, fall = (number + 0.25) * period, (number + 0.75) * period
        drive += [(rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]
        inverse += [(rise, high), (rise + edge, low), (fall, low), (fall + edge, high)]
    lines = ["* cml_buf_x1 at %g GHz, fanout 2, written by %s" % (rate / 1e9, GENERATOR)]
    lines += header_lines(corner_name, temp)
    lines += [".include %s" % os.path.abspath(os.path.join(extracted, cell + ".spice"))
              for cell in (BUFFER[1], MIRROR[1])]
    lines += ["vcc VCC 0 %g" % vdd, "iref VCC VBN %g" % REFERENCE, "xbias VBN VCC 0 bias_mirror"]
    lines += ["va A 0 pwl("] + pwl(drive) + ["+ )"]
    lines += ["vb A_N 0 pwl("] + pwl(inverse) + ["+ )"]
    lines += ["xdut A A_N Y Y_N VBN VCC 0 cml_buf_x1",
              "xl1 Y Y_N Z1 Z1_N VBN VCC 0 cml_buf_x1",
              "xl2 Y Y_N Z2 Z2_N VBN VCC 0 cml_buf_x1",
              ".control", "set wr_singlescale", "set wr_vecnames",
              "tran %.9g %.9g 0 %.9g" % (step, PERIODS * period, step),
              "wrdata wave.txt %s" % " ".join(WAVE), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_levels(cell, vdd, vbe):
    """Data low and high and clock low and high of a latch, in V."""
    if cell not in LATCH_LEVELS:
        raise CrossError("no drive levels for latch %s" % cell)
    return [vdd - count * vbe + offset for offset, count in LATCH_LEVELS[cell]]


def latch_deck(extracted, corner_name, temp, vdd, vbe, cell=LATCH):
    """A latch opened twice with D set up, at the loads of the master and the slave."""
    zero, one, low, high = latch_levels(cell, vdd, vbe)
    clock, inverse = [(0.0, high)], [(0.0, low)]
    data, data_inverse = [(0.0, one)], [(0.0, zero)]
    for index, opening in enumerate(LATCH_OPENS):
        closing, moving = opening - LATCH_PERIOD / 2, opening - LATCH_PERIOD / 4
        before, after = (one, zero) if index % 2 == 0 else (zero, one)
        clock += [(closing, high), (closing + EDGE, low), (opening, low), (opening + EDGE, high)]
        inverse += [(closing, low), (closing + EDGE, high), (opening, high), (opening + EDGE, low)]
        data += [(moving, before), (moving + EDGE, after)]
        data_inverse += [(moving, after), (moving + EDGE, before)]
    stop = LATCH_OPENS[-1] + LATCH_PERIOD / 4
    lines = ["* %s CK to Q at fanout 1 and 2, written by %s" % (cell, GENERATOR)]
    lines += header_lines(corner_name, temp)
    lines += [".include %s" % os.path.abspath(os.path.join(extracted, name + ".spice")) for name in (cell, MIRROR[1])]
    lines += ["vcc VCC 0 %g" % vdd, "iref VCC VBN %g" % REFERENCE, "xbias VBN VCC 0 bias_mirror"]
    lines += liberty.bias_nodeset(["VBN"])
    for name, node, points in (("vck", "CK", clock), ("vckn", "CK_N", inverse),
                               ("vd", "D", data), ("vdn", "D_N", data_inverse)):
        lines += ["%s %s 0 pwl(" % (name, node)] + pwl(points) + ["+ )"]
    for output, loads in sorted(LATCH_LOADS.items()):
        node = output.upper()
        lines.append("x%s D D_N CK CK_N %s %s_N VBN VCC 0 %s" % (output, node, node, cell))
        for index in range(1, loads + 1):
            load = "%s%d" % (node, index)
            lines.append("x%s%d %s %s_N CK_N CK %s %s_N VBN VCC 0 %s" % (output, index, node, node, load, load, cell))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "tran %.9g %.9g 0 %.9g" % (LATCH_STEP, stop, LATCH_STEP),
              "wrdata wave.txt %s" % " ".join(LATCH_WAVE), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def powerup_deck(extracted, corner_name, temp, vdd, vbe, cell=LATCH):
    """A latch held closed while VCC and its reference ramp up, D high."""
    if cell not in LATCH_LEVELS:
        raise CrossError("no drive levels for latch %s" % cell)
    zero, one, low, high = [count * vbe - offset for offset, count in LATCH_LEVELS[cell]]
    lines = ["* %s power-up with CK low, written by %s" % (cell, GENERATOR)]
    lines += header_lines(corner_name, temp)
    lines += [".include %s" % os.path.abspath(os.path.join(extracted, name + ".spice")) for name in (cell, MIRROR[1])]
    lines += ["vcc VCC 0 pwl(0 0 %.9g %g)" % (POWERUP_RAMP, vdd),
              "iref VCC VBN pwl(0 0 %.9g %g)" % (POWERUP_RAMP, REFERENCE),
              "xbias VBN VCC 0 bias_mirror"]
    for name, node, drop in (("bd", "D", one), ("bdn", "D_N", zero), ("bck", "CK", low), ("bckn", "CK_N", high)):
        lines.append("%s %s 0 V = max(v(VCC) - %.6g, 0)" % (name, node, drop))
    lines += ["xdut D D_N CK CK_N Q Q_N VBN VCC 0 %s" % cell,
              "cq Q 0 %g" % POWERUP_LOAD, "cqn Q_N 0 %g" % POWERUP_LOAD,
              ".control", "tran %.9g %.9g" % (POWERUP_STEP, POWERUP_STOP),
              "let q_diff = v(q) - v(q_n)", "meas tran state find q_diff at=%.9g" % POWERUP_STOP,
              "let state_mv = state * 1000", 'echo "state_mv = $&state_mv"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def powerup_line(extracted, limits_path, work, cell=LATCH):
    """The state a latch reaches at tt with CK low from power-up, as a note."""
    vdd, temp, vbe = corner(limits_path, "tt")
    where = "%s power-up" % cell
    state = read_figures(run_deck(os.path.join(work, "%s_powerup" % cell),
                                  powerup_deck(extracted, "tt", temp, vdd, vbe, cell), where),
                         ["state_mv"], where)["state_mv"]
    reached = "Q = 1" if state >= POWERUP_LEVEL else "Q = 0" if state <= -POWERUP_LEVEL else "no state"
    return "note  %s at tt, CK low and D high from power-up: Q - Q_N = %+.1f mV after %g ns, %s" % (
        cell, state, POWERUP_STOP * 1e9, reached)


def wave_run(folder, deck, where, names=WAVE):
    run_deck(folder, deck, where)
    return read_wave(os.path.join(folder, "wave.txt"), names)


def simulate(deck, cells, corner_name, vdd, temp, folder, names, params=None):
    """Figures of one of the project's decks on committed schematics or extracted cells."""
    os.makedirs(folder, exist_ok=True)
    lines = ["* header of %s, written by %s" % (os.path.basename(deck), GENERATOR)]
    lines += header_lines(corner_name, temp)
    lines += [".include %s" % os.path.join(ROOT, cell) for cell in cells]
    lines += [".param vdd = %g" % vdd]
    lines += [".param %s = %g" % (name, value) for name, value in sorted((params or {}).items())]
    with open(os.path.join(folder, "header.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    try:
        with open(os.path.join(ROOT, deck)) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise CrossError("%s: no such deck" % deck)
    where = "%s at %s" % (deck, corner_name)
    return read_figures(run_deck(folder, text, where), names, where)


def compliance_study(temp, vdd, folder):
    """Change of the drawn slice's current on the schematic, from the slice study."""
    path = BUFFER[0]
    names, _, devices = tail_slices()
    _, params, nodes = devices[names[0]]
    source = only(path, devices, "rppd", lambda ends: nodes[2] in ends[:2], "rppd on %s" % nodes[2])
    width = size(path, source, devices[source][1], "w")
    if abs(width - 1e-6) > 1e-12:
        raise CrossError("%s: %s is %g um wide; the slice study draws 1 um" % (path, source, width * 1e6))
    try:
        currents = slice_compliance.measure(
            "tt", temp, vdd, folder,
            width=size(path, names[0], params, "w") * 1e6, length=size(path, names[0], params, "l") * 1e6,
            fingers=int(size(path, names[0], params, "ng", "1")),
            degeneration=size(path, source, devices[source][1], "l") * 1e6)
        return slice_compliance.change_pct(currents)
    except slice_compliance.StudyError as error:
        raise CrossError("slice study: %s" % error)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def delay_results(values, second):
    """Signoff's rising and falling delay against the second deck's, edge by edge."""
    results = []
    for edge, value, against in zip(("rising", "falling"), values, second):
        low, high = delay_band(against)
        results.append(result("cml_buf_x1_delay", value, against, in_band("cml_buf_x1_delay", value, against),
                              "%s delay within %.3g to %.3g ps (10%% or 0.3 ps) of an independent deck on the "
                              "extracted cells, ps at tt" % (edge, low, high)))
    return results


def toggle_results(rate, reference_mv, reached_mv, above_mv):
    """Signoff's toggle rate: Y reaches 80% of its 1 GHz swing there and not at 1.25 times it."""
    needed = REACH * reference_mv
    at_rate = reached_mv / reference_mv * 100
    above = above_mv / reference_mv * 100
    return [
        result("cml_buf_x1_toggle", at_rate, REACH * 100, reached_mv >= needed,
               "Y reaches %.1f mV at %.4g GHz against %.1f mV at 1 GHz, %% that must be at least %g"
               % (reached_mv, rate, reference_mv, REACH * 100)),
        result("cml_buf_x1_toggle", above, REACH * 100, above_mv < needed,
               "Y reaches %.1f mV at %.4g GHz (%g times) against %.1f mV at 1 GHz, %% that must be under %g"
               % (above_mv, rate * ABOVE, ABOVE, reference_mv, REACH * 100)),
    ]


def latch_delays_ps(wave):
    """CK to Q of each latch at both openings: Q falling, then rising, in ps."""
    times = wave["time"]
    clock = [a - b for a, b in zip(wave["v(ck)"], wave["v(ck_n)"])]
    found = {}
    for output in sorted(LATCH_LOADS):
        outputs = [a - b for a, b in zip(wave["v(%s)" % output], wave["v(%s_n)" % output])]
        delays = []
        for index, opening in enumerate(LATCH_OPENS):
            edge = crossing(times, clock, opening - LATCH_PERIOD / 4, True)
            moved = crossing(times, outputs, edge, index % 2 == 1)
            if moved - edge > LATCH_PERIOD / 2:
                raise CrossError("%s moves %g s after CK opens it, after CK has closed again" % (output, moved - edge))
            delays.append((moved - edge) * 1e12)
        found[output] = delays
    return found


def latch_hand_ghz(delays):
    """1 / (2 t_CKQ) with the greatest CK to Q delay of the loop's two loads, in GHz."""
    every = [value for values in delays.values() for value in values]
    if not every or not all(value > 0 for value in every):
        raise CrossError("CK to Q delays %s are not all positive" % delays)
    worst = greatest(every)
    return 1e3 / (2 * worst), worst


def latch_result(value, hand, worst, cell=LATCH):
    name = "%s_toggle" % cell
    low, high = CHECKS[name].band(hand)
    return result(name, value, hand, in_band(name, value, hand),
                  "divide-by-two toggle rate within %.3g to %.3g GHz (4/3 either way) of 1 / (2 t_CKQ), t_CKQ %.3f ps "
                  "the greatest CK to Q delay of an own deck at fanout 1 and 2, GHz at tt" % (low, high, worst))


def clock_pulse(middle, width, low, high):
    """CK with its 50% points width apart and straight edges of the pulse slew."""
    ramp = PULSE_SLEW / 0.6
    if width >= ramp:
        return [(middle - (width + ramp) / 2, low), (middle - (width - ramp) / 2, high),
                (middle + (width - ramp) / 2, high), (middle + (width + ramp) / 2, low)]
    reach = (width + ramp) / 2
    return [(middle - reach, low), (middle, low + (high - low) * reach / ramp), (middle + reach, low)]


def pulse_deck(extracted, corner_name, temp, vdd, vbe, width):
    """Two hbt_latch storing 1, one CK pulse each: width plus 2 ps, and one peaking at 40%."""
    high, low = vdd - vbe + HIGH_OFFSET, vdd - vbe + LOW_OFFSET
    one, zero = vdd, vdd + DATA_LOW
    ramp = PULSE_SLEW / 0.6
    closed = [(0.0, high), (PULSE_CLOSE, high), (PULSE_CLOSE + ramp, low)]
    pulses = {"w": clock_pulse(PULSE_AT, width + PULSE_WIDER, low, high),
              "s": clock_pulse(PULSE_AT, (2 * PULSE_LOW - 1) * ramp, low, high)}
    lines = ["* %s clock pulses after storing 1, written by %s" % (LATCH, GENERATOR)]
    lines += header_lines(corner_name, temp)
    lines += [".include %s" % os.path.abspath(os.path.join(extracted, cell + ".spice")) for cell in (LATCH, MIRROR[1])]
    lines += ["vcc VCC 0 %g" % vdd, "iref VCC VBN %g" % REFERENCE, "xbias VBN VCC 0 bias_mirror"]
    lines += liberty.bias_nodeset(["VBN"])
    data = [(0.0, one), (PULSE_DATA, one), (PULSE_DATA + ramp, zero)]
    lines += ["vd D 0 pwl("] + pwl(data) + ["+ )"]
    lines += ["vdn D_N 0 pwl("] + pwl([(moment, one + zero - value) for moment, value in data]) + ["+ )"]
    for copy, pulse in sorted(pulses.items()):
        clock = closed + [point for point in pulse if point[0] > closed[-1][0]]
        lines += ["vck%s CK%s 0 pwl(" % (copy, copy)] + pwl(clock) + ["+ )"]
        lines += ["vckn%s CK%s_N 0 pwl(" % (copy, copy)] + pwl([(moment, high + low - value)
                                                                for moment, value in clock]) + ["+ )"]
        lines.append("x%s D D_N CK%s CK%s_N Q%s Q%s_N VBN VCC 0 %s" % (copy, copy, copy, copy, copy, LATCH))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "tran %.9g %.9g 0 %.9g" % (LATCH_STEP, PULSE_STOP, LATCH_STEP),
              "wrdata wave.txt %s" % " ".join(PULSE_WAVE), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def liberty_width_ps(path, cell=LATCH, pin="CK"):
    """The min_pulse_width of a latch's enable pin in a Liberty file, in ps."""
    try:
        library = liberty.read_library(os.path.join(ROOT, path))
        cells = [group for group in liberty.members(library, "cell") if group.args == [cell]]
        pins = [group for group in liberty.members(cells[0], "pin") if group.args == [pin]] if cells else []
        checks = [group for group in liberty.members(pins[0], "timing")
                  if group.attributes.get("timing_type") == "min_pulse_width"] if pins else []
        tables = [group for group in liberty.members(checks[0], "rise_constraint")] if checks else []
        values = tables[0].attributes["values"] if tables else None
    except (OSError, liberty.CharacteriseError, KeyError) as error:
        raise CrossError("%s: %s" % (path, error))
    if values is None:
        raise CrossError("%s: no min_pulse_width of %s/%s" % (path, cell, pin))
    try:
        ((text,),) = values
        (width,) = [float(value) for value in text.split(",")]
    except (TypeError, ValueError):
        raise CrossError("%s: min_pulse_width of %s/%s is not one number: %s" % (path, cell, pin, values))
    return width


def pulse_results(wave, width_ps):
    """The wider pulse stores 0 and the low one leaves 1, each by PULSE_SETTLED at the run end."""
    stored = wave["v(qw_n)"][-1] - wave["v(qw)"][-1]
    standing = wave["v(qs)"][-1] - wave["v(qs_n)"][-1]
    return [
        result("hbt_latch_pulse_width", stored, PULSE_SETTLED, stored >= PULSE_SETTLED,
               "Q_N - Q after a %.1f ps pulse, 2 ps over the Liberty width, V that must be at least %g at tt"
               % (width_ps + PULSE_WIDER * 1e12, PULSE_SETTLED)),
        result("hbt_latch_pulse_width", standing, PULSE_SETTLED, standing >= PULSE_SETTLED,
               "Q - Q_N after a pulse peaking at %d%% of the clock swing, V that must be at least %g at tt"
               % (PULSE_LOW * 100, PULSE_SETTLED)),
    ]


def swing_results(values, hands):
    results = []
    for output, value, (hand, terms) in zip(OUTPUTS, values, hands):
        results.append(result(
            "cml_buf_x1_swing_settled", value, hand, in_band("cml_buf_x1_swing_settled", value, hand),
            "%s within 10%% of I (R_L + R_wire + r_E) + VT ln((I + I_bl) / I_bl) with I %.4g mA, I_bl %.3g uA, "
            "R_L %.1f, R_wire %.2f and r_E %.2f ohm, mV at tt" % (
                output, terms["tail_ma"], terms["bleed_ua"], terms["load_ohm"], terms["wire_ohm"],
                terms["emitter_ohm"])))
    return results


def liberty_delay_ps(path, cell="cml_buf_x1", output="Y", source="A", kind="cell_rise", point=ARC_POINT):
    """One entry of a Liberty delay table at grid values of slew and load."""
    try:
        library = liberty.read_library(os.path.join(ROOT, path))
        cells = [group for group in liberty.members(library, "cell") if group.args == [cell]]
        pins = [group for group in liberty.members(cells[0], "pin") if group.args == [output]] if cells else []
        arcs = [group for group in liberty.members(pins[0], "timing")
                if group.attributes.get("related_pin") == source] if pins else []
        tables = [group for group in arcs[0].groups if group.kind == kind] if arcs else []
        if len(tables) != 1:
            raise CrossError("%s: no single %s table of %s %s to %s" % (path, kind, cell, source, output))
        return liberty.table_at(tables[0], point[0] * 1e12, point[1] * 1e15, path)
    except liberty.CharacteriseError as error:
        raise CrossError(str(error))


def single_ended_ps(figures, low, high, ramp_ps):
    """Differential delay moved to the 50% crossings of A and of Y along their slopes.

    Y lies y_at_cross off its own midpoint at the differential output
    crossing and moves 60% of its swing in its 20-80% slew, so its midpoint
    comes (midpoint - y_at_cross) / slope later. A ramps straight from low to
    high, which moves the input crossing the same way.
    """
    swing = figures["y_end_v"] - figures["y_start_v"]
    if swing <= 0 or figures["y_slew_ps"] <= 0 or ramp_ps <= 0 or high <= low:
        raise CrossError("Y moves %.4g V in a %.4g ps slew, A %.4g V in %.4g ps: not two rising edges"
                         % (swing, figures["y_slew_ps"], high - low, ramp_ps))
    y_slope = SLEW_SPAN * swing / figures["y_slew_ps"]
    a_slope = (high - low) / ramp_ps
    y_late = (figures["y_start_v"] + swing / 2 - figures["y_at_cross_v"]) / y_slope
    a_late = ((low + high) / 2 - figures["a_at_cross_v"]) / a_slope
    return figures["diff_delay_ps"] + y_late - a_late


def liberty_result(value, against):
    low, high = delay_band(against)
    return result("cml_buf_x1_liberty_delay", value, against, in_band("cml_buf_x1_liberty_delay", value, against),
                  "Liberty A to Y rise at %g ps and %g fF within %.3g to %.3g ps (10%% or 0.3 ps) of an independent "
                  "deck's differential delay moved to the 50%% crossings of A and Y, ps at tt"
                  % (ARC_POINT[0] * 1e12, ARC_POINT[1] * 1e15, low, high))


def startup_result(values, hand, terms, vbn):
    # The power-up figure is printed first; a second is the row's edge.
    value = values[0]
    return result("bias_mirror_startup", value, hand, in_band("bias_mirror_startup", value, hand),
                  "power-up within 25%% of C_VBN V_VBN / I_ref + %.3g ns, C_VBN %.4g pF of gates (%d cells, "
                  "Cox %.2f fF/um2) and %.3g pF of wires, V_VBN %.4f V, ns at tt" % (
                      terms["ramp_ns"], terms["gate_pf"], terms["row"], terms["oxide_ff_um2"], terms["wire_pf"], vbn))


def liberty_capacitance_ff(path, cell="cml_buf_x1", pin="A"):
    """The capacitance of one input pin in a Liberty file, in fF."""
    try:
        library = liberty.read_library(os.path.join(ROOT, path))
    except liberty.CharacteriseError as error:
        raise CrossError(str(error))
    cells = [group for group in liberty.members(library, "cell") if group.args == [cell]]
    pins = [group for group in liberty.members(cells[0], "pin") if group.args == [pin]] if cells else []
    text = pins[0].attributes.get("capacitance") if pins else None
    try:
        return float(text)
    except (TypeError, ValueError):
        raise CrossError("%s: %s of %s has no capacitance" % (path, pin, cell))


def capacitance_deck(extracted, corner_name, temp, vdd, low, high, cell=BUFFER[1]):
    """Small-signal capacitance into A at points from low to high, A_N moving against it."""
    lines = ["* %s input capacitance along the legal pair's swing, written by %s" % (cell, GENERATOR)]
    lines += header_lines(corner_name, temp)
    lines += [".include %s" % os.path.abspath(os.path.join(extracted, name + ".spice"))
              for name in (cell, MIRROR[1])]
    lines += ["vcc VCC 0 %g" % vdd, "iref VCC VBN %g" % REFERENCE, "xbias VBN VCC 0 bias_mirror",
              "va A 0 dc %.6g ac 1" % low, "vb A_N 0 dc %.6g ac 1 180" % high,
              "xdut A A_N Y Y_N VBN VCC 0 %s" % cell,
              "cy Y 0 %g" % CAP_LOAD, "cyn Y_N 0 %g" % CAP_LOAD, ".control"]
    for index in range(CAP_POINTS):
        level = low + (high - low) * index / (CAP_POINTS - 1)
        lines += ["alter va = %.6g" % level, "alter vb = %.6g" % (low + high - level),
                  "ac lin 1 %g %g" % (CAP_FREQUENCY, CAP_FREQUENCY),
                  "let cap = -imag(i(va)) / (2 * pi * %g) * 1e15" % CAP_FREQUENCY,
                  'echo "cap_%d_ff = $&cap"' % index, "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def swing_capacitance_ff(points):
    """Charge over swing from capacitances at evenly spaced points: the trapezoid mean."""
    if len(points) < 2:
        raise CrossError("%d capacitance points, at least 2 needed" % len(points))
    if any(not math.isfinite(value) or value <= 0 for value in points):
        raise CrossError("capacitances %s are not all positive" % ", ".join("%.4g" % value for value in points))
    return (sum(points) - (points[0] + points[-1]) / 2) / (len(points) - 1)


def capacitance_result(value, against, low, high, cell=BUFFER[1]):
    name = "%s_pin_capacitance" % cell
    return result(name, value, against, in_band(name, value, against),
                  "Liberty A capacitance within 15%% of the mean small-signal capacitance at %d points from "
                  "%.3f to %.3f V with A_N against it, %g fF loads, fF at slow" % (
                      CAP_POINTS, low, high, CAP_LOAD * 1e15))


def run_checks(values_path, extracted, limits_path, work, jobs=2, liberty_path=LIBERTY_TT, slow_path=LIBERTY_SLOW):
    """Every cross-check, as a list of results."""
    values = read_values(values_path)
    vdd, temp, vbe = corner(limits_path, "tt")
    table_delay = liberty_delay_ps(liberty_path)
    table_caps = {cell: liberty_capacitance_ff(slow_path, cell) for cell in CAPACITANCE_CELLS}
    slow_vdd, slow_temp, slow_vbe = corner(limits_path, "slow")
    slow_low, slow_high = slow_vdd - slow_vbe + LOW_OFFSET, slow_vdd - slow_vbe + HIGH_OFFSET
    delays = figures(values, "cml_buf_x1_delay", "tt", values_path, count=2)
    rate = figures(values, "cml_buf_x1_toggle", "tt", values_path, count=1)[0]
    settled = figures(values, "cml_buf_x1_swing_settled", "tt", values_path, count=2)
    tails = figures(values, "cml_buf_x1_tail", "tt", values_path)
    where = CHECKS["cml_buf_x1_mos_bias_off_tail"].where
    bias_off = figures(values, "cml_buf_x1_mos_bias_off", where, values_path)
    slices = figures(values, "bias_mirror_slice", "tt", values_path)
    compliance = figures(values, "bias_mirror_compliance", "tt", values_path, count=1)[0]
    startup = figures(values, "bias_mirror_startup", "tt", values_path)
    decaps = figures(values, "lane_tap_decoupling", "tt", values_path)
    latch_rate = figures(values, "hbt_latch_toggle", "tt", values_path, count=1)[0]
    qcml_rate = figures(values, "qcml_latch_toggle", "tt", values_path, count=1)[0]
    buffer = read_extracted(os.path.join(extracted, BUFFER[1] + ".spice"))
    mirror = read_extracted(os.path.join(extracted, MIRROR[1] + ".spice"))

    # replica and VBN operating points first, the rest two at a time
    vbe_replica = replica_vbe(work, temp, vdd)
    vbn = read_figures(run_deck(os.path.join(work, "vbn"), vbn_deck("tt", temp, vdd), "vbn"),
                       ["vbn_v"], "vbn")["vbn_v"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        slow = pool.submit(wave_run, os.path.join(work, "buffer_1ghz"),
                           buffer_deck(extracted, "tt", temp, vdd, vbe_replica, SLOW_RATE, SLOW_STEP), "buffer at 1 GHz")
        fast = [pool.submit(wave_run, os.path.join(work, folder),
                            buffer_deck(extracted, "tt", temp, vdd, vbe_replica, frequency,
                                        1 / frequency / FAST_POINTS), "buffer at %g GHz" % (frequency / 1e9))
                for folder, frequency in (("buffer_found", rate * 1e9), ("buffer_above", rate * ABOVE * 1e9))]
        study = pool.submit(compliance_study, temp, vdd, os.path.join(work, "slice_compliance"))
        tail_off = pool.submit(simulate, "benches/cml_buf_x1_tail_off.sp", [BUFFER[0]], "fast", STRESS_VDD,
                               STRESS_TEMP, os.path.join(work, "cml_buf_x1_tail_off"), ["tail_off_v"])
        cells = [os.path.join(extracted, cell + ".spice") for cell in (BUFFER[1], MIRROR[1])]
        arc = pool.submit(simulate, ARC_DECK, cells, "tt", vdd, temp, os.path.join(work, "cml_buf_x1_arc"),
                          ARC_FIGURES, {"vbe": vbe, "slew": ARC_POINT[0], "load": ARC_POINT[1]})
        latch = pool.submit(wave_run, os.path.join(work, "hbt_latch_ckq"),
                            latch_deck(extracted, "tt", temp, vdd, vbe_replica), "hbt_latch CK to Q", LATCH_WAVE)
        qcml = pool.submit(wave_run, os.path.join(work, "qcml_latch_ckq"),
                           latch_deck(extracted, "tt", temp, vdd, vbe_replica, "qcml_latch"), "qcml_latch CK to Q",
                           LATCH_WAVE)
        width_ps = liberty_width_ps(liberty_path)
        pulse = pool.submit(wave_run, os.path.join(work, "hbt_latch_pulse"),
                            pulse_deck(extracted, "tt", temp, vdd, vbe_replica, width_ps * 1e-12),
                            "hbt_latch clock pulses", PULSE_WAVE)
        slow_wave = slow.result()
        fast_waves = [future.result() for future in fast]
        study_pct = study.result()
        tail_off_v = tail_off.result()["tail_off_v"]
        cap_names = ["cap_%d_ff" % index for index in range(CAP_POINTS)]
        caps = {cell: pool.submit(lambda cell: read_figures(run_deck(
            os.path.join(work, "%s_capacitance" % cell),
            capacitance_deck(extracted, "slow", slow_temp, slow_vdd, slow_low, slow_high, cell),
            "%s capacitance" % cell), cap_names, "%s capacitance" % cell), cell) for cell in CAPACITANCE_CELLS}
        arc_figures = arc.result()
        cap_figures = {cell: future.result() for cell, future in caps.items()}
        latch_wave = latch.result()
        qcml_wave = qcml.result()
        pulse_wave = pulse.result()

    results = []
    results += delay_results(delays, delays_ps(slow_wave, (PERIODS - 2) / SLOW_RATE))
    reference = late_swing_mv(slow_wave, 1 / SLOW_RATE)
    reached = [late_swing_mv(wave, 1 / (frequency * 1e9)) for wave, frequency in zip(fast_waves, (rate, rate * ABOVE))]
    results += toggle_results(rate, reference, *reached)

    hands = [swing_hand_mv(vdd, temp, vbe, load_wire_ohm(buffer, output), output) for output in OUTPUTS]
    results += swing_results(settled, hands)

    hand = tail_hand_ma()
    for value in tails:
        results.append(result("cml_buf_x1_tail", value, hand, in_band("cml_buf_x1_tail", value, hand),
                              "within 10% of the slices times the mirror ratio times 50 uA, mA at tt"))

    value = greatest(bias_off)
    results.append(result("cml_buf_x1_mos_bias_off_tail", value, tail_off_v,
                          in_band("cml_buf_x1_mos_bias_off_tail", value, tail_off_v),
                          "greatest mos_off_v within 30 mV of the schematic's tail node, V at fast, 2.835 V, 125 C"))

    hand = slice_hand_ua()
    for value in slices:
        results.append(result("bias_mirror_slice", value, hand, in_band("bias_mirror_slice", value, hand),
                              "within 3% of the mirror ratio times 50 uA, uA at tt"))

    results.append(result("bias_mirror_compliance", compliance, study_pct,
                          in_band("bias_mirror_compliance", compliance, study_pct),
                          "within 15%% of the slice study on the schematic, %% at tt, %g C, %g V" % (temp, vdd)))

    hand, terms = settle_hand_ns(vbn, wire_farad(buffer, "VBN"), wire_farad(mirror, "VBN"))
    results.append(startup_result(startup, hand, terms, vbn))

    hand = decap_hand_pf()
    for value in decaps:
        results.append(result("lane_tap_decoupling", value, hand, in_band("lane_tap_decoupling", value, hand),
                              "within 5% of the MIM's area and edge capacitance, pF at tt"))

    low, high = vdd - vbe + LOW_OFFSET, vdd - vbe + HIGH_OFFSET
    second = single_ended_ps(arc_figures, low, high, ARC_POINT[0] / SLEW_SPAN * 1e12)
    results.append(liberty_result(table_delay, second))

    for cell in CAPACITANCE_CELLS:
        mean = swing_capacitance_ff([cap_figures[cell][name] for name in cap_names])
        results.append(capacitance_result(table_caps[cell], mean, slow_low, slow_high, cell))

    results.append(latch_result(latch_rate, *latch_hand_ghz(latch_delays_ps(latch_wave))))
    results.append(latch_result(qcml_rate, *latch_hand_ghz(latch_delays_ps(qcml_wave)), "qcml_latch"))
    results += pulse_results(pulse_wave, width_ps)
    return results


def replica_vbe(work, temp, vdd):
    """Vbe of the buffer's input npn13G2 at 1 mA at tt."""
    devices = schematic(*BUFFER)
    replica = only(BUFFER[0], devices, "npn13G2", lambda nodes: len(nodes) == 4 and nodes[1] == "A", "npn13G2 on A")
    output = run_deck(os.path.join(work, "replica"), replica_deck("tt", temp, vdd, devices[replica][1]), "replica")
    return read_figures(output, ["vbe_v"], "replica")["vbe_v"]


def latch_toggle(values_path, extracted, limits_path, work, cell=LATCH):
    """The divide-by-two toggle rate of one latch alone, as a list of one result."""
    rate = figures(read_values(values_path), "%s_toggle" % cell, "tt", values_path, count=1)[0]
    vdd, temp, _ = corner(limits_path, "tt")
    wave = wave_run(os.path.join(work, "%s_ckq" % cell),
                    latch_deck(extracted, "tt", temp, vdd, replica_vbe(work, temp, vdd), cell),
                    "%s CK to Q" % cell, LATCH_WAVE)
    return [latch_result(rate, *latch_hand_ghz(latch_delays_ps(wave)), cell)]


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def listed(pending_path):
    """cross:NAME keys of the pending list."""
    try:
        with open(pending_path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise CrossError("%s: no such file" % pending_path)
    return {line.split()[0] for line in lines if line.startswith("cross:")}


def verdicts(results, pending):
    """Text lines and the count of failures; a check fails if any of its results does."""
    names = []
    for item in results:
        if item["name"] not in names:
            names.append(item["name"])
    lines = []
    failed = 0
    for name in names:
        items = [item for item in results if item["name"] == name]
        met = all(item["met"] for item in items)
        key = "cross:%s" % name
        for item in items:
            lines.append("%-5s %s = %.4g against %.4g (%s)" % (
                "met" if item["met"] else "miss", name, item["value"], item["against"], item["rule"]))
        if key in pending and met:
            lines.append("FAIL  %s is met, so its pending row must go" % key)
            failed += 1
        elif key in pending:
            lines.append("      %s is listed in signoff/pending" % key)
        elif not met:
            lines.append("FAIL  %s" % key)
            failed += 1
    for key in sorted(pending - {"cross:%s" % name for name in names}):
        lines.append("FAIL  %s is listed in signoff/pending, but no such check ran" % key)
        failed += 1
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cross-check signoff's figures")
    parser.add_argument("--values", required=True, help="spec/values.csv of signoff run")
    parser.add_argument("--extracted", required=True, help="folder of CELL.spice from signoff extract")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--pending", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--liberty", default=LIBERTY_TT, help="Liberty file of the tt corner")
    args = parser.parse_args(argv)
    try:
        results = run_checks(args.values, args.extracted, args.limits, args.work, args.jobs, args.liberty)
        lines, failed = verdicts(results, listed(args.pending))
        lines.append(powerup_line(args.extracted, args.limits, args.work))
    except (CrossError, OSError, KeyError) as error:
        print("cross: %s" % error, file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print("cross: %d checks, %d failed" % (len({item["name"] for item in results}), failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
