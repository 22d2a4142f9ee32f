# ----------------------------------------------------------------------------
# felane/characterise/liberty.py
# Liberty timing views from the extracted cells
# ----------------------------------------------------------------------------
#
# Delays and slews are read single-ended, each pin at 50% of its own swing,
# as signoff's arcs check reads them: an input from its drive low to its
# drive high, an output from its level at the start of the input ramp to its
# level at the end of the run. The drive is a straight ramp between the L1
# levels of the corner's vbe, and A_N ramps against A. Every edge starts from
# the operating point, and both outputs carry the same load.

import argparse
import bisect
import collections
import concurrent.futures
import math
import os
import re
import sys
import time

from felane.characterise import read_toml
from felane.characterise.corners import CORNERS, NGSPICE_ERROR, model_lines, run_ngspice, spiceinit

GENERATOR = "felane/characterise/liberty.py"

# ----------------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------------

SLEWS         = (4e-12, 12e-12, 36e-12)     # s, input 20-80%
LOADS         = (4e-15, 16e-15, 48e-15)     # F on Y and on Y_N
VERILOG_POINT = (12e-12, 16e-15)            # slew and load of the Verilog delays

# A midpoint of each grid interval is simulated as well, and kept where the
# chord of its neighbours misses its delay by more than the larger bound.
BEND_PCT      = 5.0
BEND_PS       = 0.25

# ----------------------------------------------------------------------------
# Thresholds and levels
# ----------------------------------------------------------------------------

DELAY_AT      = 0.5                         # of each pin's own swing
SLEW_LOW      = 0.2
SLEW_HIGH     = 0.8
DRIVE_HIGH    = 0.05                        # V above VCC less vbe, L1
DRIVE_LOW     = -0.20
OUTPUT_ONE    = -0.02                       # lowest 1
OUTPUT_ZERO   = -0.13                       # highest 0
L0_HIGH       = 0.0                         # V above VCC, L0
L0_LOW        = -0.25
L0_ONE        = -0.05
L0_ZERO       = -0.18
L2_HIGH       = 0.55                        # V above VCC less 2 vbe, L2 clock
L2_LOW        = 0.05
IREF          = 50e-6                       # A, bias_mirror reference
VBN_GUESS     = 0.85                        # V, nodeset of each bias_mirror's VBN
MIN_SWING     = 0.1                         # V, least swing read as an edge

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

RAMP_AT       = 50e-12                      # s, ramp start after the operating point
SETTLE        = 2e-9                        # s from the ramp end to the run end
MAX_STEP      = 10e-12                      # s
CROSS_WINDOW  = 500e-12                     # s from the ramp start
SETTLED_PCT   = 1.0                         # of the swing, over the last SETTLE_SPAN
SETTLE_SPAN   = 200e-12                     # s
CHARGE_TAIL   = 200e-12                     # s after the ramp end
AC_FREQUENCY  = 100e6                       # Hz, bias pin capacitance

# The transient takes reltol 1e-4 and trtol 0.2 with a 10 ps largest step:
# against a 0.25 ps step, at tt with a 4 ps input slew and at fast with
# 12 ps, the delays moved by 0.02 ps at most and the slews by 0.21 ps
# (2.7%). At trtol 1 the fast slews read up to 0.6 ps (8%) high, at a 2 ps
# step as well, and at ngspice's default reltol and trtol a 13.7 ps slew
# read 17.3 ps.
TRAN_OPTIONS  = "reltol=1e-4 trtol=0.2"

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# Pins of the logic cells: inputs that switch together, the bias pin and one
# arc per output, all positive unate.
LOGIC = {
    "cml_buf_x1": {"inputs": ("A", "A_N"), "bias": "VBN", "arcs": (("A", "Y"), ("A_N", "Y_N"))},
    "cml_buf_x2": {"inputs": ("A", "A_N"), "bias": "VBN", "arcs": (("A", "Y"), ("A_N", "Y_N"))},
}
SUPPLY        = "VCC"
GROUND        = "VEE"
BIAS          = "VBN"
MIRROR        = "bias_mirror"
GROUPS        = ("rise", "fall")            # A rises or falls in the group

# Latches: transparent while the enable pin is high, closing on its falling
# edge. Data and outputs are at the data level, the enable at its own.
LATCH = {
    "hbt_latch": {"data": ("D", "D_N"), "enable": ("CK", "CK_N"), "outputs": ("Q", "Q_N"),
                  "data_level": "L0", "enable_level": "L1"},
    "qcml_latch": {"data": ("D", "D_N"), "enable": ("CK", "CK_N"), "outputs": ("Q", "Q_N"),
                   "data_level": "L1", "enable_level": "L2"},
}
STATE         = ("IQ", "IQN")               # latch group variables

# ----------------------------------------------------------------------------
# Latch runs
# ----------------------------------------------------------------------------

# Every latch copy starts transparent, so its operating point is unique, and
# is stored by a clock edge inside the run rather than by a nodeset.
STORE_AT      = 100e-12                     # s, enable falls (50%) to store the old value
DATA_AT       = 200e-12                     # s, data moves (50%) while stored
OPEN_AT       = 300e-12                     # s, enable ramp under test starts
PREP_SLEW     = 12e-12                      # s, 20-80% of the edges that set a copy up

# Setup, hold and pulse width are searched at one grid point by a fixed count
# of bisection steps, all searches of a step in one transient. A search that
# has not seen the cell both capture and miss fails. A pulse of negative
# width peaks under 50%, so the width search can miss below 0, and a cell
# that stores on any pulse past 50% gets a least pulse width of 0. The
# tables have no load axis, so the outputs carry the least load of the
# grid, as in signoff's arcs check.
CONSTRAINT_POINT = (VERILOG_POINT[0], LOADS[0])     # data and enable slew, load on Q and Q_N
CLOSE_AT      = 300e-12                     # s, closing edge (50%) of the setup and hold copies
SEARCH_STEPS  = 6
SETUP_RANGE   = (-24e-12, 40e-12)           # s, data edge before the closing edge
HOLD_RANGE    = (-24e-12, 40e-12)           # s, data edge after the closing edge
WIDTH_RANGE   = (-16e-12, 48e-12)           # s, enable high, 50% to 50%
CAPTURE_WINDOW = 100e-12                    # s after the closing edge
CONSTRAINT_STOP = 700e-12                   # s, run end
CONSTRAINT_STEP = 2e-12                     # s, largest step
SEARCHES = {
    # name: (kind, data rises, value held afterwards)
    "setup_rise": ("setup", True, 1),
    "setup_fall": ("setup", False, 0),
    "hold_rise":  ("hold", True, 0),
    "hold_fall":  ("hold", False, 1),
    "width_rise": ("width", True, 1),
    "width_fall": ("width", False, 0),
}
RANGES = {"setup": SETUP_RANGE, "hold": HOLD_RANGE, "width": WIDTH_RANGE}

Corner = collections.namedtuple("Corner", "name vdd temp vbe process")
Edge = collections.namedtuple("Edge", "delay slew before after")


class CharacteriseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners and levels
# ----------------------------------------------------------------------------

KIT_SECTION = {"process": ("mos", "mos_%s"), "res": ("res", "res_%s"), "cap": ("cap", "cap_%s"),
               "hbt": ("hbt", "hbt_%s")}
DEFAULT_SECTION = {"res": "typ", "cap": "typ", "hbt": "typ"}


def read_corners(path):
    """Locked corners, each held to the kit sections that model_lines gives it."""
    limits = read_toml(path, CharacteriseError)
    found = []
    for entry in limits.get("corner", []):
        name = entry.get("name")
        if name not in CORNERS:
            raise CharacteriseError("%s: corner %s has no kit sections in corners.py" % (path, name))
        for key, (kind, form) in KIT_SECTION.items():
            wanted = form % entry.get(key, DEFAULT_SECTION.get(key))
            if CORNERS[name][kind] != wanted:
                raise CharacteriseError("%s: corner %s asks %s, corners.py gives %s"
                                        % (path, name, wanted, CORNERS[name][kind]))
        try:
            vbe = entry["params"]["vbe"]
            found.append(Corner(name, float(entry["vdd"]), float(entry["temp"]), float(vbe), entry["process"]))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError("%s: corner %s lacks vdd, temp, process or params.vbe" % (path, name))
    if not found:
        raise CharacteriseError("%s has no [[corner]]" % path)
    return found


def levels(corner, level="L1"):
    """Drive low, drive high, highest 0 and lowest 1 of L0, L1 or L2 at a corner.

    L2 is a clock level that no cell drives yet, so it has no output bounds.
    """
    if level == "L0":
        base = corner.vdd
        return {"drive_low": base + L0_LOW, "drive_high": base + L0_HIGH,
                "zero": base + L0_ZERO, "one": base + L0_ONE}
    if level == "L2":
        base = corner.vdd - 2 * corner.vbe
        return {"drive_low": base + L2_LOW, "drive_high": base + L2_HIGH}
    if level != "L1":
        raise CharacteriseError("level %s is not L0, L1 or L2" % level)
    base = corner.vdd - corner.vbe
    return {"drive_low": base + DRIVE_LOW, "drive_high": base + DRIVE_HIGH,
            "zero": base + OUTPUT_ZERO, "one": base + OUTPUT_ONE}


def ramp(slew):
    """Full length of a straight ramp with the given 20-80% slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


# ----------------------------------------------------------------------------
# Grids with midpoints
# ----------------------------------------------------------------------------

def with_midpoints(points):
    """Grid points and the midpoint of every interval, in order."""
    found = [points[0]]
    for low, high in zip(points, points[1:]):
        found += [(low + high) / 2, high]
    return tuple(found)


def bends(points, delays):
    """Midpoints (odd indices) whose delay the chord of their neighbours misses."""
    kept = []
    for index in range(1, len(points) - 1, 2):
        low, high = points[index - 1], points[index + 1]
        share = (points[index] - low) / (high - low)
        chord = delays[index - 1] + share * (delays[index + 1] - delays[index - 1])
        miss = abs(delays[index] - chord)
        if miss > max(BEND_PCT / 100 * abs(chord), BEND_PS * 1e-12):
            kept.append(index)
    return kept


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def ports(path, cell):
    """Port names of one cell's .subckt line in an extracted netlist."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise CharacteriseError("%s: no such file" % path)
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError("%s has no .subckt %s" % (path, cell))


def lef_area(path, cell):
    """Width times height of a LEF macro, in um2."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise CharacteriseError("%s: no such file" % path)
    match = re.search(r"MACRO\s+%s\b.*?\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;" % re.escape(cell), text, re.S)
    if not match:
        raise CharacteriseError("%s: macro %s has no SIZE" % (path, cell))
    try:
        return float(match.group(1)) * float(match.group(2))
    except ValueError:
        raise CharacteriseError("%s: SIZE '%s BY %s' is not two numbers" % (path, match.group(1), match.group(2)))


def instance(name, cell, order, nets):
    missing = [port for port in order if port not in nets]
    if missing:
        raise CharacteriseError("%s: no net for port %s" % (cell, ", ".join(missing)))
    return "%s %s %s" % (name, " ".join(nets[port] for port in order), cell)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header(corner, extracted, cells, options=""):
    lines = model_lines(corner.name)
    # gmin 1e-10 as the plan asks of every characterisation run: operating
    # points of decks with two or more extracted cells fail at the default.
    lines += [".options gmin=1e-10" + (" " + options if options else ""), ".temp %g" % corner.temp]
    lines += ['.include "%s"' % os.path.abspath(os.path.join(extracted, cell + ".spice")) for cell in cells]
    return lines


def bias_nodeset(nodes):
    """A starting guess for each VBN. From all nodes at 0 V, the operating
    point of a deck with the extracted hbt_latch on a bias_mirror ends in
    npn13G2 self-heating NaN ("The temperature limiting function received
    NaN"); from VBN near its value it converges. It is a guess only: the
    operating point is the circuit's own."""
    return [".nodeset %s" % " ".join("v(%s)=%g" % (name, VBN_GUESS) for name in nodes)] if nodes else []


def pwl(name, node, points):
    return "%s %s 0 pwl(%s)" % (name, node, " ".join("%.6g %.6g" % point for point in points))


def copy_name(group, index):
    return "%s%d" % (group[0], index)


def node(pin, place):
    return "%s_%s" % (pin.lower(), place)


def arcs_deck(cell, corner, extracted, order, slew, loads):
    """One transient: every load in both directions, one copy of the cell each."""
    pins = LOGIC[cell]
    level = levels(corner)
    start, end = RAMP_AT, RAMP_AT + ramp(slew)
    low, high = level["drive_low"], level["drive_high"]
    lines = ["* %s arcs at %s, input slew %g ps, written by %s" % (cell, corner.name, slew * 1e12, GENERATOR)]
    lines += header(corner, extracted, [cell, MIRROR], TRAN_OPTIONS)
    lines += ["", "* Sources", "vcc vcc 0 %.6g" % corner.vdd]
    first, second = pins["inputs"]
    for group in GROUPS:
        begin, finish = (low, high) if group == "rise" else (high, low)
        lines.append(pwl("v" + node(first, group), node(first, group), [(0, begin), (start, begin), (end, finish)]))
        lines.append(pwl("v" + node(second, group), node(second, group), [(0, finish), (start, finish), (end, begin)]))

    # one copy per load and direction, with its own bias_mirror
    lines += ["", "* Circuit"]
    save = ["v(%s)" % node(name, group) for group in GROUPS for name in pins["inputs"]]
    for group in GROUPS:
        for index, load in enumerate(loads):
            copy = copy_name(group, index)
            nets = {SUPPLY: "vcc", GROUND: "0", pins["bias"]: node(pins["bias"], copy)}
            lines += ["iref_%s vcc %s %g" % (copy, nets[pins["bias"]], IREF),
                      "xbias_%s %s vcc 0 %s" % (copy, nets[pins["bias"]], MIRROR)]
            for name in pins["inputs"]:
                nets[name] = node(name, copy)
                lines.append("vp%s %s %s 0" % (node(name, copy), node(name, group), node(name, copy)))
            for _, output in pins["arcs"]:
                nets[output] = node(output, copy)
                lines.append("c%s %s 0 %.6g" % (node(output, copy), node(output, copy), load))
                save.append("v(%s)" % node(output, copy))
            lines.append(instance("x" + copy, cell, order, nets))
        middle = copy_name(group, len(loads) // 2)
        save += ["i(vp%s)" % node(name, middle) for name in pins["inputs"]]
    stop = end + SETTLE
    lines += ["", "* Analysis", ".control", "set wr_singlescale", "set wr_vecnames", "save %s" % " ".join(save),
              "tran %.6g %.6g 0 %.6g" % (MAX_STEP / 2, stop, MAX_STEP),
              "wrdata wave.txt %s" % " ".join(save), ".endc", ".end"]
    return "\n".join(lines) + "\n", save


def latch_static_sources(cell, corner):
    """Data high and low and the enable on, for operating points of an open latch."""
    pins = LATCH[cell]
    data, enable = levels(corner, pins["data_level"]), levels(corner, pins["enable_level"])
    lines = ["ven_%s en_%s 0 %.6g" % (cell, cell, enable["drive_high"]),
             "venn_%s enn_%s 0 %.6g" % (cell, cell, enable["drive_low"])]
    for state in ("high", "low"):
        first, second = ((data["drive_high"], data["drive_low"]) if state == "high"
                         else (data["drive_low"], data["drive_high"]))
        lines += ["vd_%s_%s d_%s_%s 0 %.6g" % (cell, state, cell, state, first),
                  "vdn_%s_%s dn_%s_%s 0 %.6g" % (cell, state, cell, state, second)]
    return lines


def latch_static_nets(cell, state, copy):
    pins = LATCH[cell]
    nets = {pins["enable"][0]: "en_" + cell, pins["enable"][1]: "enn_" + cell,
            pins["data"][0]: "d_%s_%s" % (cell, state), pins["data"][1]: "dn_%s_%s" % (cell, state)}
    for output in pins["outputs"]:
        nets[output] = node(output, copy)
    return nets


def pins_deck(corner, extracted, cells, orders):
    """Supply current in each input state and bias pin capacitance, for every cell."""
    level = levels(corner)
    lines = ["* supply currents and bias pin capacitance at %s, written by %s" % (corner.name, GENERATOR)]
    lines += header(corner, extracted, sorted(set(cells) | {MIRROR}))
    lines += ["", "* Sources", "vcc vcc 0 %.6g" % corner.vdd,
              "iref_ref vcc vbn_ref %g" % IREF, "xbias_ref vbn_ref vcc 0 %s" % MIRROR,
              "ebias vbn_set 0 vbn_ref 0 1"]
    for state in ("high", "low"):
        a, a_n = ((level["drive_high"], level["drive_low"]) if state == "high"
                  else (level["drive_low"], level["drive_high"]))
        lines += ["vin_%s in_%s 0 %.6g" % (state, state, a), "vinn_%s inn_%s 0 %.6g" % (state, state, a_n)]
    for cell in cells:
        if cell in LATCH:
            lines += latch_static_sources(cell, corner)

    lines += ["", "* Circuit"]
    figures, guessed = [], ["vbn_ref"]
    for cell in cells:
        order = orders[cell]
        pins = LOGIC.get(cell)
        for state in (("high", "low") if pins or cell in LATCH else ("idle",)):
            copy = "%s_%s" % (cell, state)
            nets = {SUPPLY: "vcc_" + copy, GROUND: "0", BIAS: "vbn_" + copy}
            guessed.append("vbn_" + copy)
            lines += ["vs_%s vcc vcc_%s 0" % (copy, copy), "iref_%s vcc vbn_%s %g" % (copy, copy, IREF)]
            if cell != MIRROR:
                lines.append("xbias_%s vbn_%s vcc 0 %s" % (copy, copy, MIRROR))
            if pins:
                first, second = pins["inputs"]
                nets[first], nets[second] = "in_" + state, "inn_" + state
                for _, output in pins["arcs"]:
                    nets[output] = node(output, copy)
            if cell in LATCH:
                nets.update(latch_static_nets(cell, state, copy))
            lines.append(instance("xdut_" + copy, cell, order, nets))
            figures.append(("supply_%s" % copy, "i(vs_%s)" % copy))

        # bias pin held at the reference's VBN, with the AC source in series
        copy = "%s_bias" % cell
        nets = {SUPPLY: "vcc", GROUND: "0", BIAS: "vbn_" + copy}
        if pins:
            first, second = pins["inputs"]
            nets[first], nets[second] = "in_low", "inn_low"
            for _, output in pins["arcs"]:
                nets[output] = node(output, copy)
        if cell in LATCH:
            nets.update(latch_static_nets(cell, "low", copy))
        lines += ["vac_%s vbn_set vbn_%s dc 0 ac 1" % (copy, copy), instance("xdut_" + copy, cell, order, nets)]

    lines += [""] + bias_nodeset(guessed)
    lines += ["", "* Analysis", ".control", "op"]
    for name, vector in figures:
        lines += ["let %s = %s" % (name, vector), 'echo "%s = $&%s"' % (name, name)]
    lines.append("ac lin 1 %g %g" % (AC_FREQUENCY, AC_FREQUENCY))
    for cell in cells:
        name = "bias_cap_%s" % cell
        # The pin sits at -1 V of AC and the source's current flows into it,
        # so the pin's admittance is the negative of that current.
        lines += ["let %s = -imag(i(vac_%s_bias)) / (2 * pi * %g)" % (name, cell, AC_FREQUENCY),
                  'echo "%s = $&%s"' % (name, name)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def run_deck(folder, text):
    """ngspice output of one deck in its own folder; an error line or status fails."""
    os.makedirs(folder, exist_ok=True)
    for name, content in ((".spiceinit", spiceinit()), ("deck.sp", text)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(content)
    status, output = run_ngspice(folder, "deck.sp")
    with open(os.path.join(folder, "ngspice.out"), "w") as handle:
        handle.write(output)
    check_output(output, status, folder)
    return output


def check_output(output, status, where):
    for line in output.splitlines():
        if NGSPICE_ERROR.search(line):
            raise CharacteriseError("%s: ngspice reports '%s'" % (where, line.strip()))
    if status != 0:
        raise CharacteriseError("%s: ngspice exited with %d" % (where, status))


def read_figures(text, names, where):
    """Values printed as NAME = NUMBER, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise CharacteriseError("%s: %s is printed twice" % (where, match.group(1)))
            try:
                value = float(match.group(2))
            except ValueError:
                raise CharacteriseError("%s: %s is printed as '%s'" % (where, match.group(1), match.group(2)))
            if not math.isfinite(value):
                raise CharacteriseError("%s: %s is %s" % (where, match.group(1), match.group(2)))
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError("%s: no value for %s" % (where, ", ".join(missing)))
    return found


def read_wave(path, names):
    """Columns of an ngspice wrdata file with one time column and a header."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise CharacteriseError("%s: no such file" % path)
    header_words = lines[0].split() if lines else []
    if header_words != ["time"] + [name.lower() for name in names]:
        raise CharacteriseError("%s: columns are %s, not time %s"
                                % (path, " ".join(header_words) or "none", " ".join(names)))
    columns = [[] for _ in header_words]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header_words):
            raise CharacteriseError("%s, line %d: %d columns, not %d" % (path, number, len(words), len(header_words)))
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError("%s, line %d: '%s' is not a row of numbers" % (path, number, line.strip()))
        if not all(math.isfinite(value) for value in row):
            raise CharacteriseError("%s, line %d: '%s' is not finite" % (path, number, line.strip()))
        if columns[0] and row[0] <= columns[0][-1]:
            raise CharacteriseError("%s, line %d: time %g does not follow %g" % (path, number, row[0], columns[0][-1]))
        for column, value in zip(columns, row):
            column.append(value)
    if len(columns[0]) < 2:
        raise CharacteriseError("%s: fewer than two time points" % path)
    return dict(zip(["time"] + [name.lower() for name in names], columns))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def value_at(times, values, moment):
    """Linear interpolation of one column at a time inside the run."""
    if not times[0] <= moment <= times[-1]:
        raise CharacteriseError("time %g s lies outside the run, %g to %g s" % (moment, times[0], times[-1]))
    index = min(max(bisect.bisect_right(times, moment) - 1, 0), len(times) - 2)
    share = (moment - times[index]) / (times[index + 1] - times[index])
    return values[index] + share * (values[index + 1] - values[index])


def integral(times, values, start, stop):
    """Trapezoidal integral of one column from start to stop."""
    moments = [start] + [moment for moment in times if start < moment < stop] + [stop]
    points = [value_at(times, values, moment) for moment in moments]
    return sum((moments[index + 1] - moments[index]) * (points[index] + points[index + 1]) / 2
               for index in range(len(moments) - 1))


def crossing(times, values, level, start, stop, rising):
    """First crossing of a level in one direction between start and stop, interpolated."""
    for index in range(len(times) - 1):
        if times[index + 1] <= start:
            continue
        if times[index] > stop:
            break
        low, high = values[index] - level, values[index + 1] - level
        if (rising and low < 0 <= high) or (not rising and low > 0 >= high):
            moment = times[index] + (times[index + 1] - times[index]) * low / (low - high)
            if start < moment <= stop:
                return moment
    raise CharacteriseError("no %s crossing of %.4g V between %.4g and %.4g ps"
                            % ("rising" if rising else "falling", level, start * 1e12, stop * 1e12))


def edge(times, drive, output, start, rising, drive_levels=None, output_rising=None):
    """Delay and 20-80% slew of one output after a drive ramp starting at start."""
    stop = start + CROSS_WINDOW
    first, last = drive_levels or (drive[0], drive[-1])
    drive_at = crossing(times, drive, first + DELAY_AT * (last - first), start, stop, rising)
    if output_rising is not None:
        rising = output_rising

    # output's own swing, settled at the end of the run
    before = value_at(times, output, start)
    after = output[-1]
    swing = after - before
    if abs(swing) < MIN_SWING:
        raise CharacteriseError("the output moves %.4g V, less than %g V" % (swing, MIN_SWING))
    if (swing > 0) != rising:
        raise CharacteriseError("the output %s where it should %s" % ("rises" if swing > 0 else "falls",
                                                                      "rise" if rising else "fall"))
    drift = abs(after - value_at(times, output, times[-1] - SETTLE_SPAN))
    if drift > SETTLED_PCT / 100 * abs(swing):
        raise CharacteriseError("the output still moves %.3g mV in the last %g ps, more than %g%% of its swing"
                                % (drift * 1e3, SETTLE_SPAN * 1e12, SETTLED_PCT))

    def at(share):
        return crossing(times, output, before + share * swing, start, stop, rising)

    return Edge(at(DELAY_AT) - drive_at, abs(at(SLEW_HIGH) - at(SLEW_LOW)), before, after)


def capacitance(times, drive, current, start, stop):
    """Charge into a pin over its swing, static current taken off before and after the ramp middle."""
    first, last = value_at(times, drive, start), value_at(times, drive, stop)
    if abs(last - first) < MIN_SWING:
        raise CharacteriseError("the drive moves %.4g V, less than %g V" % (last - first, MIN_SWING))
    middle = crossing(times, drive, (first + last) / 2, start, stop, last > first)
    charge = integral(times, current, start, stop)
    charge -= value_at(times, current, start) * (middle - start) + value_at(times, current, stop) * (stop - middle)
    value = charge / (last - first)
    if value <= 0:
        raise CharacteriseError("charge over swing is %.4g fF, not positive" % (value * 1e15))
    return value


def greatest(values):
    return max(values)


def least(values):
    return min(values)


def pin_capacitances(found):
    """Each pin's greater capacitance of its rising and falling edge."""
    return {pin: greatest(values) for pin, values in found.items()}


# ----------------------------------------------------------------------------
# Latch decks
# ----------------------------------------------------------------------------

def edge_points(middle, slew, begin, finish):
    """Straight ramp from begin to finish whose 50% point lies at middle."""
    length = ramp(slew)
    return [(middle - length / 2, begin), (middle + length / 2, finish)]


def pulse_points(rise_at, width, slew, low, high):
    """High pulse between 50% points width apart; a pulse narrower than its ramp peaks short of high."""
    length = ramp(slew)
    start = rise_at - length / 2
    if width >= length:
        return [(start, low), (start + length, high), (start + width, high), (start + width + length, low)]
    peak = low + (high - low) * (length + width) / (2 * length)
    return [(start, low), (start + (length + width) / 2, peak), (start + width + length, low)]


def mirrored(points, first, second):
    """The complement of a waveform between two levels."""
    return [(moment, first + second - value) for moment, value in points]


def latch_waves(cell, corner, data_points, enable_points):
    """Sources of all four inputs from the waveforms of D and CK."""
    pins = LATCH[cell]
    data, enable = levels(corner, pins["data_level"]), levels(corner, pins["enable_level"])
    return {pins["data"][0]: data_points,
            pins["data"][1]: mirrored(data_points, data["drive_low"], data["drive_high"]),
            pins["enable"][0]: enable_points,
            pins["enable"][1]: mirrored(enable_points, enable["drive_low"], enable["drive_high"])}


def latch_deck(title, cell, corner, extracted, order, copies, stop, max_step, probed=()):
    """One transient of latch copies, each with its own sources, loads and bias_mirror."""
    pins = LATCH[cell]
    lines = ["* %s %s at %s, written by %s" % (cell, title, corner.name, GENERATOR)]
    lines += header(corner, extracted, [cell, MIRROR], TRAN_OPTIONS)
    lines += ["", "* Sources", "vcc vcc 0 %.6g" % corner.vdd]
    for place, waves, _ in copies:
        for pin in pins["data"] + pins["enable"]:
            points = waves[pin]
            if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])) or points[0][0] != 0:
                raise CharacteriseError("%s: source of %s in copy %s does not start at 0 and run forward"
                                        % (cell, pin, place))
            lines.append(pwl("v" + node(pin, place), "s" + node(pin, place), points))

    lines += ["", "* Circuit"]
    save = []
    for place, _, load in copies:
        nets = {SUPPLY: "vcc", GROUND: "0", BIAS: node(BIAS, place)}
        lines += ["iref_%s vcc %s %g" % (place, nets[BIAS], IREF),
                  "xbias_%s %s vcc 0 %s" % (place, nets[BIAS], MIRROR)]
        for pin in pins["data"] + pins["enable"]:
            nets[pin] = node(pin, place)
            lines.append("vp%s s%s %s 0" % (node(pin, place), node(pin, place), node(pin, place)))
            save.append("v(%s)" % node(pin, place))
            if place in probed:
                save.append("i(vp%s)" % node(pin, place))
        for output in pins["outputs"]:
            nets[output] = node(output, place)
            lines.append("c%s %s 0 %.6g" % (node(output, place), node(output, place), load))
            save.append("v(%s)" % node(output, place))
        lines.append(instance("x" + place, cell, order, nets))
    lines += [""] + bias_nodeset([node(BIAS, place) for place, _, _ in copies])
    lines += ["", "* Analysis", ".control", "set wr_singlescale", "set wr_vecnames", "save %s" % " ".join(save),
              "tran %.6g %.6g 0 %.6g" % (max_step / 2, stop, max_step),
              "wrdata wave.txt %s" % " ".join(save), ".endc", ".end"]
    return "\n".join(lines) + "\n", save


def latch_arcs_copies(cell, corner, slew, loads, related):
    """Copies of one grid transient and the start of the ramp under test.

    From D, the latch is open throughout. From CK, each copy is stored by a
    falling CK, its D moves while it holds, and CK opens it again."""
    pins = LATCH[cell]
    data, enable = levels(corner, pins["data_level"]), levels(corner, pins["enable_level"])
    low, high = enable["drive_low"], enable["drive_high"]
    copies = []
    for group in GROUPS:
        old, new = ((data["drive_low"], data["drive_high"]) if group == "rise"
                    else (data["drive_high"], data["drive_low"]))
        if related == pins["data"][0]:
            start = RAMP_AT
            data_points = [(0, old), (start, old), (start + ramp(slew), new)]
            enable_points = [(0, high), (start, high)]
        elif related == pins["enable"][0]:
            start = OPEN_AT
            data_points = [(0, old)] + edge_points(DATA_AT, PREP_SLEW, old, new)
            enable_points = ([(0, high)] + edge_points(STORE_AT, PREP_SLEW, high, low)
                             + [(start, low), (start + ramp(slew), high)])
        else:
            raise CharacteriseError("%s: no arcs from %s" % (cell, related))
        waves = latch_waves(cell, corner, data_points, enable_points)
        copies += [(copy_name(group, index), waves, load) for index, load in enumerate(loads)]
    return copies, start


def still(name):
    """The reference copy of a hold search, whose D never moves."""
    return name + "_still"


def constraint_copies(cell, corner, candidates):
    """One copy for each search at its candidate value, and each copy's closing edge."""
    pins = LATCH[cell]
    data, enable = levels(corner, pins["data_level"]), levels(corner, pins["enable_level"])
    low, high = enable["drive_low"], enable["drive_high"]
    slew, load = CONSTRAINT_POINT
    copies, closing = [], {}
    for name, value in sorted(candidates.items()):
        if name not in SEARCHES:
            raise CharacteriseError("%s: no search %s" % (cell, name))
        kind, rises, _ = SEARCHES[name]
        old, new = (data["drive_low"], data["drive_high"]) if rises else (data["drive_high"], data["drive_low"])
        enable_points = [(0, high)]
        if kind == "setup":
            data_points = [(0, old)] + edge_points(CLOSE_AT - value, slew, old, new)
            enable_points += edge_points(CLOSE_AT, slew, high, low)
            closing[name] = CLOSE_AT
        elif kind == "hold":
            data_points = [(0, old)] + edge_points(CLOSE_AT + value, slew, old, new)
            enable_points += edge_points(CLOSE_AT, slew, high, low)
            closing[name] = CLOSE_AT

            # the same closing edge with D still, the reference of the copy's glitch
            copies.append((still(name), latch_waves(cell, corner, [(0, old)], enable_points), load))
        else:
            data_points = [(0, old)] + edge_points(DATA_AT, PREP_SLEW, old, new)
            enable_points += edge_points(STORE_AT, PREP_SLEW, high, low) + pulse_points(CLOSE_AT, value, slew, low, high)
            closing[name] = CLOSE_AT + value
        copies.append((name, latch_waves(cell, corner, data_points, enable_points), load))
    return copies, closing


# ----------------------------------------------------------------------------
# Latch measurement
# ----------------------------------------------------------------------------

def captured(times, output, middle, closing, high):
    """Whether an output holds a value: on its side of middle at the run end, its last crossing by the window's end."""
    if times[-1] < closing + CAPTURE_WINDOW:
        raise CharacteriseError("the run ends at %g ps, before the capture window ends at %g ps"
                                % (times[-1] * 1e12, (closing + CAPTURE_WINDOW) * 1e12))
    if (output[-1] > middle) != bool(high):
        return False
    last = None
    for index in range(len(times) - 1):
        if (output[index] > middle) != (output[index + 1] > middle):
            last = times[index + 1]
    return last is None or last <= closing + CAPTURE_WINDOW


def stood(output, reference, band):
    """Whether an output stays within band of its reference, the same copy with D still, through the whole run."""
    if len(output) != len(reference):
        raise CharacteriseError("an output of %d points against a reference of %d" % (len(output), len(reference)))
    return max(abs(value - other) for value, other in zip(output, reference)) < band


def judge_copy(cell, wave, place, closing, kept, kind="setup", band=None):
    """Both outputs hold the kept value, each judged at the midpoint of the two at the operating point.

    In a hold copy the latch was storing the kept value before its data
    moved, so each output must stand: it may differ from the copy whose D
    stays still by less than band, half of the span between the highest 0
    and the lowest 1 of its level, and a glitch past that is a miss even
    when the output returns. The reference takes out the bump that every
    closing edge puts on the low output."""
    first, second = LATCH[cell]["outputs"]
    times = wave["time"]
    true, complement = wave["v(%s)" % node(first, place)], wave["v(%s)" % node(second, place)]
    if abs(true[0] - complement[0]) < MIN_SWING:
        raise CharacteriseError("copy %s: %s and %s start %.4g V apart, less than %g V"
                                % (place, first, second, abs(true[0] - complement[0]), MIN_SWING))
    middle = (true[0] + complement[0]) / 2
    if kind == "hold":
        if band is None or band <= 0:
            raise CharacteriseError("copy %s: a hold copy needs a band" % place)
        reference = [wave.get("v(%s)" % node(output, still(place))) for output in (first, second)]
        if None in reference:
            raise CharacteriseError("copy %s: no reference copy %s" % (place, still(place)))
        return ((true[0] > middle) == bool(kept) and stood(true, reference[0], band)
                and stood(complement, reference[1], band))
    return (captured(times, true, middle, closing, kept)
            and captured(times, complement, middle, closing, not kept))


def search(run_step, names, steps=SEARCH_STEPS):
    """Least passing value of each search by bisection over its range, the searches stepped together."""
    bounds = {name: list(RANGES[SEARCHES[name][0]]) for name in names}
    seen = {name: set() for name in names}
    for step in range(steps):
        candidates = {name: (low + high) / 2 for name, (low, high) in bounds.items()}
        results = run_step(step, candidates)
        for name in names:
            if name not in results:
                raise CharacteriseError("step %d gave no result for %s" % (step, name))
            passed = bool(results[name])
            bounds[name][1 if passed else 0] = candidates[name]
            seen[name].add(passed)
    for name in names:
        if seen[name] != {True, False}:
            low, high = RANGES[SEARCHES[name][0]]
            raise CharacteriseError("%s never brackets in %g to %g ps: every step %s"
                                    % (name, low * 1e12, high * 1e12,
                                       "captured" if True in seen[name] else "missed"))
    return {name: bounds[name][1] for name in names}


def latch_arcs_run(cell, corner, extracted, order, slew, loads, related, folder):
    """Edges of every load from one related pin in one transient, and its pair's capacitances."""
    pins = LATCH[cell]
    data, enable = levels(corner, pins["data_level"]), levels(corner, pins["enable_level"])
    copies, start = latch_arcs_copies(cell, corner, slew, loads, related)
    middle = [copy_name(group, len(loads) // 2) for group in GROUPS]
    text, save = latch_deck("arcs from %s, input slew %g ps" % (related, slew * 1e12), cell, corner, extracted,
                            order, copies, start + ramp(slew) + SETTLE, MAX_STEP, middle)
    run_deck(folder, text)
    wave = read_wave(os.path.join(folder, "wave.txt"), save)
    times = wave["time"]
    pair = pins["data"] if related == pins["data"][0] else pins["enable"]
    edges, caps = {}, {}
    for group in GROUPS:
        new_high = group == "rise"
        for index, load in enumerate(loads):
            place = copy_name(group, index)
            if related == pins["data"][0]:
                drive_levels = ((data["drive_low"], data["drive_high"]) if new_high
                                else (data["drive_high"], data["drive_low"]))
                drive_rises = new_high
            else:
                drive_levels, drive_rises = (enable["drive_low"], enable["drive_high"]), True
            drive = wave["v(%s)" % node(related, place)]
            for output, rises in zip(pins["outputs"], (new_high, not new_high)):
                try:
                    edges[(related, output, rises, index)] = edge(times, drive, wave["v(%s)" % node(output, place)],
                                                                  start, drive_rises, drive_levels, rises)
                except CharacteriseError as error:
                    raise CharacteriseError("%s: %s to %s, load %g fF: %s"
                                            % (folder, related, output, load * 1e15, error))
        place = copy_name(group, len(loads) // 2)
        for pin in pair:
            caps.setdefault(pin, []).append(
                capacitance(times, wave["v(%s)" % node(pin, place)], wave["i(vp%s)" % node(pin, place)],
                            start, start + ramp(slew) + CHARGE_TAIL))
    return edges, caps


def constraint_run(cell, corner, extracted, order, candidates, folder):
    """Capture or miss of every search copy at its candidate, from one transient."""
    copies, closing = constraint_copies(cell, corner, candidates)
    text, save = latch_deck("setup, hold and pulse width", cell, corner, extracted, order, copies,
                            CONSTRAINT_STOP, CONSTRAINT_STEP)
    run_deck(folder, text)
    wave = read_wave(os.path.join(folder, "wave.txt"), save)
    output = levels(corner, LATCH[cell]["data_level"])
    band = (output["one"] - output["zero"]) / 2
    results = {}
    for name in candidates:
        try:
            results[name] = judge_copy(cell, wave, name, closing[name], SEARCHES[name][2], SEARCHES[name][0], band)
        except CharacteriseError as error:
            raise CharacteriseError("%s: %s" % (folder, error))
    return results


def constraints_run(cell, corner, extracted, order, folder):
    """Setup, hold and pulse width of a latch at the constraint point."""
    def step(number, candidates):
        return constraint_run(cell, corner, extracted, order, candidates,
                              os.path.join(folder, "step%d" % number))
    return search(step, sorted(SEARCHES))


def latch_tables(runs, cell, slews, loads):
    """Delay and slew tables of every latch arc on the full grid with midpoints."""
    pins = LATCH[cell]
    found = {}
    for related in (pins["enable"][0], pins["data"][0]):
        for output in pins["outputs"]:
            for rising in (True, False):
                found[(related, output, rising)] = [
                    [runs[(related, slew)][0][(related, output, rising, index)] for index in range(len(loads))]
                    for slew in slews]
    return found


# ----------------------------------------------------------------------------
# Characterisation of one corner
# ----------------------------------------------------------------------------

def arcs_run(cell, corner, extracted, order, slew, loads, folder):
    """Edges of every load in one transient, and the pin capacitances at the middle load."""
    pins = LOGIC[cell]
    text, save = arcs_deck(cell, corner, extracted, order, slew, loads)
    run_deck(folder, text)
    wave = read_wave(os.path.join(folder, "wave.txt"), save)
    times = wave["time"]
    start = RAMP_AT
    edges = {}
    caps = {}
    for group in GROUPS:
        rising = group == "rise"
        for input_pin, output in pins["arcs"]:
            drive = wave["v(%s)" % node(input_pin, group)]
            # A_N moves against A, so its own arc rises in the other group
            pin_rises = rising if input_pin == pins["inputs"][0] else not rising
            for index in range(len(loads)):
                column = wave["v(%s)" % node(output, copy_name(group, index))]
                try:
                    edges[(input_pin, output, pin_rises, index)] = edge(times, drive, column, start, pin_rises)
                except CharacteriseError as error:
                    raise CharacteriseError("%s: %s to %s, load %g fF: %s"
                                            % (folder, input_pin, output, loads[index] * 1e15, error))
        middle = copy_name(group, len(loads) // 2)
        for input_pin in pins["inputs"]:
            drive = wave["v(%s)" % node(input_pin, group)]
            current = wave["i(vp%s)" % node(input_pin, middle)]
            caps.setdefault(input_pin, []).append(
                capacitance(times, drive, current, start, start + ramp(slew) + CHARGE_TAIL))
    return edges, caps


def pins_run(corner, extracted, cells, orders, folder):
    output = run_deck(folder, pins_deck(corner, extracted, cells, orders))
    names = []
    for cell in cells:
        states = ("high", "low") if cell in LOGIC or cell in LATCH else ("idle",)
        names += ["supply_%s_%s" % (cell, state) for state in states]
        names.append("bias_cap_%s" % cell)
    return read_figures(output, names, folder)


def tables(runs, cell, slews, loads):
    """Delay and slew tables of every arc on the full grid with midpoints."""
    found = {}
    for input_pin, output in LOGIC[cell]["arcs"]:
        for rising in (True, False):
            grid = [[runs[slew][0][(input_pin, output, rising, index)] for index in range(len(loads))]
                    for slew in slews]
            found[(input_pin, output, rising)] = grid
    return found


def kept_points(arc_tables, slews, loads):
    """Grid indices kept on each axis: the grid and every midpoint where a delay bends."""
    slew_keep = set(range(0, len(slews), 2))
    load_keep = set(range(0, len(loads), 2))
    for grid in arc_tables.values():
        delays = [[item.delay for item in row] for row in grid]
        for row in delays:
            load_keep.update(bends(loads, row))
        for column in zip(*delays):
            slew_keep.update(bends(slews, column))
    return sorted(slew_keep), sorted(load_keep)


def characterise(cells, corners, extracted, lef, work, jobs):
    """Liberty text of every corner."""
    orders = {cell: ports(os.path.join(extracted, cell + ".spice"), cell) for cell in cells}
    areas = {cell: lef_area(os.path.join(lef, cell + ".lef"), cell) for cell in cells}
    slews, loads = with_midpoints(SLEWS), with_midpoints(LOADS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for corner in corners:
            folder = os.path.join(work, corner.name)
            futures[(corner.name, "pins")] = pool.submit(pins_run, corner, extracted, cells, orders,
                                                         os.path.join(folder, "pins"))
            for cell in cells:
                if cell in LATCH:
                    # the searches go first, as their six steps run one after another
                    futures[(corner.name, cell, "constraints")] = pool.submit(
                        constraints_run, cell, corner, extracted, orders[cell],
                        os.path.join(folder, "%s_constraints" % cell))
                    for related in (LATCH[cell]["enable"][0], LATCH[cell]["data"][0]):
                        for slew in slews:
                            futures[(corner.name, cell, (related, slew))] = pool.submit(
                                latch_arcs_run, cell, corner, extracted, orders[cell], slew, loads, related,
                                os.path.join(folder, "%s_%s_%gps" % (cell, related, slew * 1e12)))
                if cell not in LOGIC:
                    continue
                for slew in slews:
                    futures[(corner.name, cell, slew)] = pool.submit(
                        arcs_run, cell, corner, extracted, orders[cell], slew, loads,
                        os.path.join(folder, "%s_%gps" % (cell, slew * 1e12)))
        results = {key: future.result() for key, future in futures.items()}
    texts = {}
    for corner in corners:
        views = []
        figures = results[(corner.name, "pins")]
        for cell in cells:
            view = {"cell": cell, "area": areas[cell], "order": orders[cell],
                    "bias_cap": figures["bias_cap_%s" % cell]}
            if cell in LOGIC:
                runs = {slew: results[(corner.name, cell, slew)] for slew in slews}
                arc_tables = tables(runs, cell, slews, loads)
                slew_keep, load_keep = kept_points(arc_tables, slews, loads)
                middle = runs[slews[len(slews) // 2]][1]
                view.update({
                    "slews": [slews[index] for index in slew_keep],
                    "loads": [loads[index] for index in load_keep],
                    "arcs": {key: [[grid[row][column] for column in load_keep] for row in slew_keep]
                             for key, grid in arc_tables.items()},
                    "caps": pin_capacitances(middle),
                    "leakage": {state: corner.vdd * figures["supply_%s_%s" % (cell, state)]
                                for state in ("high", "low")},
                })
            elif cell in LATCH:
                view.update(latch_view(cell, corner, figures, results, slews, loads))
            else:
                view["leakage"] = {"idle": corner.vdd * figures["supply_%s_idle" % cell]}
            views.append(view)
        texts[corner.name] = library_text(corner, views)
    return texts


def latch_view(cell, corner, figures, results, slews, loads):
    """Tables, pin capacitances, leakage and constraints of a latch at one corner."""
    pins = LATCH[cell]
    runs = {key[2]: value for key, value in results.items()
            if key[0] == corner.name and key[1] == cell and isinstance(key[2], tuple)}
    arc_tables = latch_tables(runs, cell, slews, loads)
    slew_keep, load_keep = kept_points(arc_tables, slews, loads)
    middle = slews[len(slews) // 2]
    caps = {}
    for related in (pins["enable"][0], pins["data"][0]):
        caps.update(pin_capacitances(runs[(related, middle)][1]))
    return {
        "slews": [slews[index] for index in slew_keep],
        "loads": [loads[index] for index in load_keep],
        "arcs": {key: [[grid[row][column] for column in load_keep] for row in slew_keep]
                 for key, grid in arc_tables.items()},
        "caps": caps,
        "leakage": {state: corner.vdd * figures["supply_%s_%s" % (cell, state)] for state in ("high", "low")},
        "constraints": results[(corner.name, cell, "constraints")],
    }


# ----------------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------------

def numbers(values, scale, form="%.4f"):
    return ", ".join(form % (value * scale) for value in values)


def voltage_lines(level, comment, at, offsets, groups=("input_voltage", "output_voltage")):
    """input_voltage and output_voltage groups of one level."""
    lines = ["  /* %s */" % comment]
    names = {"input_voltage": ("vil", "vih", "vimin", "vimax"),
             "output_voltage": ("vol", "voh", "vomin", "vomax")}
    for group in groups:
        names_of_group = names[group]
        lines.append("  %s (%s) {" % (group, level))
        for name, offset in zip(names_of_group, offsets):
            lines.append("    %s : %s ;" % (name, at(offset)))
        lines.append("  }")
    return lines


def level_lines(corner):
    def at(offset):
        return "VCC - %g %s %g" % (corner.vbe, "-" if offset < 0 else "+", abs(offset))

    return voltage_lines("L1", "L1 levels at the corner's vbe of %g V" % corner.vbe, at,
                         (OUTPUT_ZERO, OUTPUT_ONE, DRIVE_LOW, DRIVE_HIGH))


def l0_lines():
    def at(offset):
        return "VCC" if offset == 0 else "VCC - %g" % abs(offset)

    return voltage_lines("L0", "L0 levels", at, (L0_ZERO, L0_ONE, L0_LOW, L0_HIGH))


def l2_lines(corner):
    """L2 is driven from outside and read only, so its thresholds are its drive levels."""
    def at(offset):
        return "VCC - %g + %g" % (2 * corner.vbe, offset)

    return voltage_lines("L2", "L2 clock levels at the corner's vbe of %g V" % corner.vbe, at,
                         (L2_LOW, L2_HIGH, L2_LOW, L2_HIGH), groups=("input_voltage",))


def point_lines(kind, template, indices, value):
    """A constraint table of one point."""
    lines = ["        %s (%s) {" % (kind, template)]
    lines += ['          index_%d ("%s");' % (number, numbers([index], 1e12)) for number, index in enumerate(indices, 1)]
    lines += ['          values ("%s");' % numbers([value], 1e12), "        }"]
    return lines


def latch_cell_lines(view):
    cell = view["cell"]
    pins = LATCH[cell]
    data, data_n = pins["data"]
    enable, enable_n = pins["enable"]
    found = view["constraints"]
    slew = CONSTRAINT_POINT[0]
    lines = ["", "  cell (%s) {" % cell, "    area : %.4f ;" % view["area"],
             "    cell_leakage_power : %.4f ;" % microwatts(greatest(view["leakage"].values()))]
    for state, when in (("high", '"%s & !%s & %s & !%s"' % (enable, enable_n, data, data_n)),
                        ("low", '"%s & !%s & !%s & %s"' % (enable, enable_n, data, data_n))):
        lines += ["    leakage_power () {", "      when : %s ;" % when,
                  "      value : %.4f ;" % microwatts(view["leakage"][state]),
                  "      related_pg_pin : %s ;" % SUPPLY, "    }"]
    lines += supply_lines()
    lines += ['    latch ("%s", "%s") {' % STATE, '      enable : "%s" ;' % enable,
              '      data_in : "%s" ;' % data, "    }"]
    for port in view["order"]:
        if port in (SUPPLY, GROUND):
            continue
        if port == BIAS:
            lines += bias_pin_lines(view)
        elif port in pins["data"] + pins["enable"]:
            level = pins["data_level"] if port in pins["data"] else pins["enable_level"]
            lines += ["    pin (%s) {" % port, "      direction : input ;",
                      "      capacitance : %.4f ;" % (view["caps"][port] * 1e15),
                      "      input_voltage : %s ;" % level] + related_lines("      ")
            if port == enable:
                lines += ["      clock : true ;",
                          "      /* least high pulse that stores either value, %g ps slew */" % (slew * 1e12),
                          "      timing () {", '        related_pin : "%s" ;' % enable,
                          "        timing_type : min_pulse_width ;"]
                lines += point_lines("rise_constraint", "width_point", [slew],
                                     max(0.0, greatest([found["width_rise"], found["width_fall"]])))
                lines += ["      }"]
            if port == data:
                lines.append("      /* against the closing edge, at %g ps slews and %g fF on %s */"
                             % (slew * 1e12, CONSTRAINT_POINT[1] * 1e15, " and ".join(pins["outputs"])))
                for kind in ("setup", "hold"):
                    lines += ["      timing () {", '        related_pin : "%s" ;' % enable,
                              "        timing_type : %s_falling ;" % kind]
                    for table, edge_name in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                        lines += point_lines(table, "constraint_point", [slew, slew], found["%s_%s" % (kind, edge_name)])
                    lines += ["      }"]
            lines.append("    }")
        elif port in pins["outputs"]:
            true = port == pins["outputs"][0]
            lines += ["    pin (%s) {" % port, "      direction : output ;",
                      '      function : "%s" ;' % STATE[0 if true else 1],
                      "      output_voltage : %s ;" % pins["data_level"],
                      "      max_capacitance : %.4f ;" % (view["loads"][-1] * 1e15)]
            lines += related_lines("      ")
            for related, kind in ((enable, "timing_type : rising_edge"),
                                  (data, "timing_sense : %s_unate" % ("positive" if true else "negative"))):
                lines += ["      timing () {", '        related_pin : "%s" ;' % related, "        %s ;" % kind]
                if related == data:
                    lines.append("        timing_type : combinational ;")
                for table, rising, field in (("cell_rise", True, "delay"), ("cell_fall", False, "delay"),
                                             ("rise_transition", True, "slew"), ("fall_transition", False, "slew")):
                    lines += table_lines(table, view["slews"], view["loads"], view["arcs"][(related, port, rising)],
                                         field)
                lines += ["      }"]
            lines.append("    }")
        else:
            raise CharacteriseError("%s: port %s has no role" % (cell, port))
    lines.append("  }")
    return lines


def table_lines(kind, slews, loads, grid, field):
    lines = ["        %s (arc_template) {" % kind,
             '          index_1 ("%s");' % numbers(slews, 1e12),
             '          index_2 ("%s");' % numbers(loads, 1e15),
             "          values ( \\"]
    rows = ['            "%s"' % numbers([getattr(item, field) for item in row], 1e12) for row in grid]
    lines += [row + (", \\" if number < len(rows) - 1 else " \\") for number, row in enumerate(rows)]
    lines += ["          );", "        }"]
    return lines


def bias_pin_lines(view):
    """The VBN pin: an input with its capacitance and no arc."""
    return (["    /* bias from bias_mirror, no arc */", "    pin (%s) {" % BIAS, "      direction : input ;",
             "      capacitance : %.4f ;" % (view["bias_cap"] * 1e15)] + related_lines("      ") + ["    }"])


def microwatts(watts):
    """Power in uW to four places, a solver's -0.0000 written as 0."""
    return round(watts * 1e6, 4) + 0.0


def supply_lines():
    return ["    pg_pin (%s) {" % SUPPLY, "      voltage_name : %s ;" % SUPPLY, "      pg_type : primary_power ;",
            "    }", "    pg_pin (%s) {" % GROUND, "      voltage_name : %s ;" % GROUND,
            "      pg_type : primary_ground ;", "    }"]


def related_lines(indent):
    return ["%srelated_power_pin : %s ;" % (indent, SUPPLY), "%srelated_ground_pin : %s ;" % (indent, GROUND)]


def cell_lines(view):
    cell = view["cell"]
    if cell in LATCH:
        return latch_cell_lines(view)
    pins = LOGIC.get(cell)
    lines = ["", "  cell (%s) {" % cell, "    area : %.4f ;" % view["area"]]
    if not pins:
        lines.append("    dont_use : true ;")
    lines.append("    cell_leakage_power : %.4f ;" % microwatts(greatest(view["leakage"].values())))
    if pins:
        first, second = pins["inputs"]
        for state, when in (("high", '"%s & !%s"' % (first, second)), ("low", '"!%s & %s"' % (first, second))):
            lines += ["    leakage_power () {", "      when : %s ;" % when,
                      "      value : %.4f ;" % microwatts(view["leakage"][state]),
                      "      related_pg_pin : %s ;" % SUPPLY, "    }"]
    lines += supply_lines()
    for port in view["order"]:
        if port in (SUPPLY, GROUND):
            continue
        if port == BIAS:
            lines += bias_pin_lines(view)
        elif pins and port in pins["inputs"]:
            lines += ["    pin (%s) {" % port, "      direction : input ;",
                      "      capacitance : %.4f ;" % (view["caps"][port] * 1e15),
                      "      input_voltage : L1 ;"] + related_lines("      ") + ["    }"]
        elif pins and port in [output for _, output in pins["arcs"]]:
            (input_pin,) = [source for source, output in pins["arcs"] if output == port]
            lines += ["    pin (%s) {" % port, "      direction : output ;", '      function : "%s" ;' % input_pin,
                      "      output_voltage : L1 ;", "      max_capacitance : %.4f ;" % (view["loads"][-1] * 1e15)]
            lines += related_lines("      ")
            lines += ["      timing () {", '        related_pin : "%s" ;' % input_pin,
                      "        timing_sense : positive_unate ;", "        timing_type : combinational ;"]
            for kind, rising, field in (("cell_rise", True, "delay"), ("cell_fall", False, "delay"),
                                        ("rise_transition", True, "slew"), ("fall_transition", False, "slew")):
                lines += table_lines(kind, view["slews"], view["loads"], view["arcs"][(input_pin, port, rising)], field)
            lines += ["      }", "    }"]
        else:
            raise CharacteriseError("%s: port %s has no role" % (cell, port))
    lines.append("  }")
    return lines


def library_text(corner, views):
    lines = [
        "/* Generated by %s from the netlists of signoff extract at %s. Do not edit. */" % (GENERATOR, corner.name),
        "library (felane_%s) {" % corner.name,
        '  comment : "felane CML cells, corner %s: process %s, %g V, %g C, vbe %g V" ;'
        % (corner.name, corner.process, corner.vdd, corner.temp, corner.vbe),
        "  delay_model : table_lookup ;",
        '  time_unit : "1ps" ;',
        '  voltage_unit : "1V" ;',
        '  current_unit : "1mA" ;',
        '  pulling_resistance_unit : "1kohm" ;',
        '  leakage_power_unit : "1uW" ;',
        "  capacitive_load_unit (1, ff) ;",
        "  nom_process : 1 ;",
        "  nom_voltage : %g ;" % corner.vdd,
        "  nom_temperature : %g ;" % corner.temp,
    ]
    for kind in ("input_threshold_pct", "output_threshold_pct"):
        lines += ["  %s_rise : %g ;" % (kind, DELAY_AT * 100), "  %s_fall : %g ;" % (kind, DELAY_AT * 100)]
    for kind, share in (("slew_lower_threshold_pct", SLEW_LOW), ("slew_upper_threshold_pct", SLEW_HIGH)):
        lines += ["  %s_rise : %g ;" % (kind, share * 100), "  %s_fall : %g ;" % (kind, share * 100)]
    lines += [
        "  slew_derate_from_library : 1 ;",
        "  default_max_transition : %.4f ;" % (SLEWS[-1] * 1e12),
        "  voltage_map (%s, %g) ;" % (SUPPLY, corner.vdd),
        "  voltage_map (%s, 0) ;" % GROUND,
        "  operating_conditions (%s) {" % corner.name,
        "    process : 1 ;",
        "    voltage : %g ;" % corner.vdd,
        "    temperature : %g ;" % corner.temp,
        "  }",
        "  default_operating_conditions : %s ;" % corner.name,
    ]
    lines += level_lines(corner)
    latches = any(view["cell"] in LATCH for view in views)
    used = {LATCH[view["cell"]][key] for view in views if view["cell"] in LATCH
            for key in ("data_level", "enable_level")}
    if "L0" in used:
        lines += l0_lines()
    if "L2" in used:
        lines += l2_lines(corner)
    lines += ["  lu_table_template (arc_template) {", "    variable_1 : input_net_transition ;",
              "    variable_2 : total_output_net_capacitance ;",
              '    index_1 ("%s");' % numbers(SLEWS, 1e12), '    index_2 ("%s");' % numbers(LOADS, 1e15), "  }"]
    if latches:
        slew = numbers([CONSTRAINT_POINT[0]], 1e12)
        lines += ["  lu_table_template (constraint_point) {", "    variable_1 : constrained_pin_transition ;",
                  "    variable_2 : related_pin_transition ;", '    index_1 ("%s");' % slew,
                  '    index_2 ("%s");' % slew, "  }",
                  "  lu_table_template (width_point) {", "    variable_1 : related_pin_transition ;",
                  '    index_1 ("%s");' % slew, "  }"]
    for view in views:
        lines += cell_lines(view)
    lines.append("}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

Group = collections.namedtuple("Group", "kind args attributes groups")
TOKEN = re.compile(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+')


def tokens(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    found = TOKEN.findall(text)
    leftover = TOKEN.sub("", text).strip()
    if leftover:
        raise CharacteriseError("%s: unread text '%s'" % (path, leftover[:40]))
    return found


def parse_group(words, position, path):
    """Statements up to the closing brace, as a Group body."""
    attributes, groups = {}, []
    while position < len(words) and words[position] != "}":
        name = words[position]
        if position + 1 >= len(words):
            raise CharacteriseError("%s: '%s' ends the file" % (path, name))
        if words[position + 1] == ":":
            end = position + 2
            while end < len(words) and words[end] != ";":
                if words[end] in "{}":
                    raise CharacteriseError("%s: attribute %s has no ';'" % (path, name))
                end += 1
            if end >= len(words) or end == position + 2:
                raise CharacteriseError("%s: attribute %s has no value" % (path, name))
            attributes[name] = " ".join(word.strip('"') for word in words[position + 2:end])
            position = end + 1
        elif words[position + 1] == "(":
            end = position + 2
            while end < len(words) and words[end] != ")":
                end += 1
            if end >= len(words):
                raise CharacteriseError("%s: %s has no ')'" % (path, name))
            args = [word.strip('"') for word in words[position + 2:end] if word != ","]
            position = end + 1
            if position < len(words) and words[position] == "{":
                body, position = parse_group(words, position + 1, path)
                if position >= len(words):
                    raise CharacteriseError("%s: group %s(%s) has no '}'" % (path, name, ", ".join(args)))
                groups.append(Group(name, args, body.attributes, body.groups))
                position += 1
            elif position < len(words) and words[position] == ";":
                attributes.setdefault(name, []).append(args)
                position += 1
            else:
                raise CharacteriseError("%s: %s(%s) is followed by neither '{' nor ';'" % (path, name, ", ".join(args)))
        else:
            raise CharacteriseError("%s: '%s %s' is neither an attribute nor a group"
                                    % (path, name, words[position + 1]))
    return Group(None, [], attributes, groups), position


def read_library(path):
    """The library group of a Liberty file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise CharacteriseError("%s: no such file" % path)
    words = tokens(text, path)
    body, position = parse_group(words, 0, path)
    if position != len(words):
        raise CharacteriseError("%s: a '}' closes nothing" % path)
    libraries = [group for group in body.groups if group.kind == "library"]
    if len(libraries) != 1 or body.attributes or len(body.groups) != 1:
        raise CharacteriseError("%s: not one library group" % path)
    return libraries[0]


def members(group, kind):
    return [member for member in group.groups if member.kind == kind]


def table_values(table, path):
    """Index 1, index 2 and rows of values of one timing table."""
    try:
        index_1 = [float(word) for word in table.attributes["index_1"][0][0].split(",")]
        index_2 = [float(word) for word in table.attributes["index_2"][0][0].split(",")]
        rows = [[float(word) for word in row.split(",")] for row in table.attributes["values"][0]]
    except (KeyError, IndexError, ValueError):
        raise CharacteriseError("%s: table %s has no numeric index_1, index_2 and values" % (path, table.kind))
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise CharacteriseError("%s: table %s is not %d by %d" % (path, table.kind, len(index_1), len(index_2)))
    return index_1, index_2, rows


def table_at(table, slew_ps, load_ff, path):
    """Entry of a timing table at grid values of both indices."""
    index_1, index_2, rows = table_values(table, path)
    for values, wanted, what in ((index_1, slew_ps, "slew"), (index_2, load_ff, "load")):
        if not any(abs(value - wanted) < 1e-6 for value in values):
            raise CharacteriseError("%s: table %s has no %s %g in its index" % (path, table.kind, what, wanted))
    row = [index for index, value in enumerate(index_1) if abs(value - slew_ps) < 1e-6][0]
    column = [index for index, value in enumerate(index_2) if abs(value - load_ff) < 1e-6][0]
    return rows[row][column]


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the extracted cells into Liberty files")
    parser.add_argument("--extracted", required=True, help="folder of CELL.spice from signoff extract")
    parser.add_argument("--limits", required=True, help="locked limits file with the corners")
    parser.add_argument("--lef", required=True, help="folder of CELL.lef")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--work", required=True, help="folder of the run folders")
    parser.add_argument("--out", required=True, help="folder of felane_CORNER.lib")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--corners", nargs="+", help="locked corners to run (default: every one)")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        corners = read_corners(args.limits)
        if args.corners:
            unknown = sorted(set(args.corners) - {corner.name for corner in corners})
            if unknown:
                raise CharacteriseError("%s has no corner %s" % (args.limits, ", ".join(unknown)))
            corners = [corner for corner in corners if corner.name in args.corners]
        texts = characterise(args.cells, corners, args.extracted, args.lef, args.work, args.jobs)
        os.makedirs(args.out, exist_ok=True)
        for name, text in texts.items():
            with open(os.path.join(args.out, "felane_%s.lib" % name), "w") as handle:
                handle.write(text)
    except (CharacteriseError, OSError) as error:
        print("characterise: %s" % error, file=sys.stderr)
        return 1
    grids = sum(1 for cell in args.cells if cell in LOGIC) + 2 * sum(1 for cell in args.cells if cell in LATCH)
    runs = len(corners) * (1 + len(with_midpoints(SLEWS)) * grids
                           + SEARCH_STEPS * sum(1 for cell in args.cells if cell in LATCH))
    print("characterise: %d corners, %d ngspice runs on %d workers, %.1f s"
          % (len(corners), runs, args.jobs, time.monotonic() - began))
    return 0


if __name__ == "__main__":
    sys.exit(main())
