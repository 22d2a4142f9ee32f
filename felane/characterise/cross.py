# ----------------------------------------------------------------------------
# felane/characterise/cross.py
# Cross-checks of signoff's figures
# ----------------------------------------------------------------------------
#
# Standard library only. Each check compares one kind of figure, read from
# signoff's spec/values.csv at one point, with a hand calculation or a second
# simulation. A check that misses fails unless signoff/pending lists it as
# cross:NAME, and a listed check that is met fails too.

import argparse
import csv
import math
import os
import re
import sys

from felane.characterise import read_toml
from felane.characterise.corners import NGSPICE_ERROR, model_lines, run_ngspice, spiceinit
from felane.layout import sizes

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GENERATOR = "felane/characterise/cross.py"
COLUMNS = ("row", "where", "value", "unit", "netlist")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# ----------------------------------------------------------------------------
# Kit values for the hand calculations
# ----------------------------------------------------------------------------

BOLTZMANN_Q   = 8.617333e-5       # V/K
RPPD_SHEET    = 260.0             # ohm/sq, res_typ
RPPD_WIDEN    = 0.012             # um, subcircuit 0.006 and model xw 0.006
RPPD_HEAD     = 35.0              # ohm um a head, rzspec
RHIGH_SHEET   = 1360.0            # ohm/sq, res_typ
RHIGH_NARROW  = 0.08              # um, subcircuit 0.04 and model xw -0.04
RHIGH_HEAD    = 80.0              # ohm um a head, rzspec
RHIGH_TC1     = -2300e-6          # 1/K about 27 C
CMIM_AREA     = 1.5e-3            # pF/um2, cap_typ
CMIM_EDGE     = 40e-6             # pF/um, CJSW

# cml_buf_x1 as drawn
LOAD          = (2.0, 0.68)       # rly, rlyn rppd w, l in um
BLEED         = (0.5, 7.0)        # rby, rbyn, rtb rhigh w, l in um
WIRE_Y        = 4.96              # ohm, rly head to Y on the RC netlist
SLICES        = 4
REFERENCE     = 50e-6             # A
DECAP         = (9.0, 26.5)       # lane_tap cap_cmim w, l in um

# Tail slice and reference device in the committed schematics
SLICE_DEVICE     = ("cells/cml_buf_x1.spice", "cml_buf_x1", "m1")
REFERENCE_DEVICE = ("cells/bias_mirror.spice", "bias_mirror", "mref")

# Stress point of the bias-off rows
STRESS_VDD    = 2.835
STRESS_TEMP   = 125


class CrossError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_values(path):
    """{(row, where): [values]} from signoff's spec/values.csv."""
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


def figures(values, row, where, path):
    found = values.get((row, where))
    if not found:
        raise CrossError("%s holds no value of row %s at %s" % (path, row, where))
    return found


def read_figures(text, names, where):
    """Values printed as NAME = NUMBER by one of the project's own decks."""
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise CrossError("%s: ngspice reports '%s'" % (where, line.strip()))
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise CrossError("%s: %s is printed as '%s'" % (where, match.group(1), match.group(2)))
            if not math.isfinite(value):
                raise CrossError("%s: %s is %s" % (where, match.group(1), match.group(2)))
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossError("%s: no value for %s" % (where, ", ".join(missing)))
    return found


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

def corner(limits_path, name):
    """vdd, temperature and vbe of a locked corner."""
    limits = read_toml(limits_path, CrossError)
    for entry in limits.get("corner", []):
        if entry.get("name") == name:
            return entry["vdd"], entry["temp"], entry["params"]["vbe"]
    raise CrossError("%s has no corner %s" % (limits_path, name))


def rppd_ohm(width, length):
    return RPPD_SHEET * length / (width + RPPD_WIDEN) + 2 * RPPD_HEAD / width


def rhigh_ohm(width, length, temp):
    body = RHIGH_SHEET * length / (width - RHIGH_NARROW) + 2 * RHIGH_HEAD / width
    return body * (1 + RHIGH_TC1 * (temp - 27))


def swing_hand_mv(vdd, temp, vbe):
    """I RL + VT ln(1 + I / Ibl) of one output, in mV.

    I is the mirrored tail with the tail bleed, whose node sits one vbe
    below the high L1 input. Ibl is the output bleed at the high level,
    one small-current Vbe and Ibl RL below VCC, found by iteration.
    """
    thermal = BOLTZMANN_Q * (temp + 273.15)
    load = rppd_ohm(*LOAD) + WIRE_Y
    bleed = rhigh_ohm(*BLEED, temp)
    tail = SLICES * mirror_ratio() * REFERENCE + (vdd - vbe + 0.05 - vbe) / bleed
    off = 1e-4
    for _ in range(20):
        high = vdd - (vbe + thermal * math.log(off / 1e-3)) - off * load
        off = high / bleed
    return (tail * load + thermal * math.log(1 + tail / off)) * 1e3


def tail_hand_ma():
    return SLICES * mirror_ratio() * REFERENCE * 1e3


def aspect(path, cell, device):
    """W over L of one sg13_lv_nmos of a committed schematic."""
    try:
        with open(os.path.join(ROOT, path)) as handle:
            text = handle.read()
        model, params = sizes.instances(text, cell)[device]
        if model != "sg13_lv_nmos":
            raise CrossError("%s: %s is a %s, not an sg13_lv_nmos" % (path, device, model))
        return sizes.value(params.get("w", ""), "w") / sizes.value(params.get("l", ""), "l")
    except FileNotFoundError:
        raise CrossError("%s: no such file" % path)
    except KeyError:
        raise CrossError("%s: %s has no device %s" % (path, cell, device))
    except sizes.SizeError as error:
        raise CrossError("%s: %s" % (path, error))


def mirror_ratio(slice_device=SLICE_DEVICE, reference_device=REFERENCE_DEVICE):
    """The slice's W/L over the reference device's."""
    return aspect(*slice_device) / aspect(*reference_device)


def slice_hand_ua(slice_device=SLICE_DEVICE, reference_device=REFERENCE_DEVICE):
    return mirror_ratio(slice_device, reference_device) * REFERENCE * 1e6


def decap_hand_pf():
    width, length = DECAP
    return CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def simulate(deck, cells, corner_name, vdd, temp, folder, names):
    """Figures of one of the project's decks on committed schematics."""
    os.makedirs(folder, exist_ok=True)
    lines = ["* header of %s, written by %s" % (os.path.basename(deck), GENERATOR)]
    lines += model_lines(corner_name)
    lines += [".include %s" % os.path.join(ROOT, cell) for cell in cells]
    lines += [".temp %g" % temp, ".param vdd = %g" % vdd]
    for name, text in (("header.sp", "\n".join(lines) + "\n"), (".spiceinit", spiceinit())):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    try:
        with open(os.path.join(ROOT, deck)) as handle:
            deck_text = handle.read()
    except FileNotFoundError:
        raise CrossError("%s: no such deck" % deck)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck_text)
    status, text = run_ngspice(folder, "deck.sp")
    with open(os.path.join(folder, "ngspice.out"), "w") as handle:
        handle.write(text)
    where = "%s at %s" % (deck, corner_name)
    if status != 0:
        raise CrossError("%s: ngspice exited with %d" % (where, status))
    return read_figures(text, names, where)


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

def greatest(values):
    return max(values)


def within(value, against, tolerance):
    return abs(value - against) <= tolerance


def in_ratio(value, against, low, high):
    return low * against <= value <= high * against


def result(name, value, against, met, rule):
    return {"name": name, "value": value, "against": against, "met": met, "rule": rule}


def run_checks(values_path, c_only_path, limits_path, work):
    """Every cross-check, as a list of results."""
    values = read_values(values_path)
    results = []

    vdd, temp, vbe = corner(limits_path, "tt")
    hand = swing_hand_mv(vdd, temp, vbe)
    for value in figures(values, "cml_buf_x1_swing", "tt", values_path):
        results.append(result("cml_buf_x1_swing", value, hand, in_ratio(value, hand, 0.9, 1.6),
                               "0.9 to 1.6 times I RL + VT ln(1 + I/Ibl), mV at tt"))

    hand = tail_hand_ma()
    for value in figures(values, "cml_buf_x1_tail", "tt", values_path):
        results.append(result("cml_buf_x1_tail", value, hand, in_ratio(value, hand, 0.9, 1.1),
                               "within 10% of 20 x 50 uA, mA at tt"))

    c_only = read_values(c_only_path)
    value = greatest(figures(values, "cml_buf_x1_delay", "tt", values_path))
    against = greatest(figures(c_only, "cml_buf_x1_delay", "tt", c_only_path))
    results.append(result("cml_buf_x1_delay_c_rc", value, against, within(value, against, 1.0),
                          "greatest RC delay within 1.0 ps of the greatest C-only delay, ps at tt"))

    where = "fast temp=%g vdd=%g" % (STRESS_TEMP, STRESS_VDD)
    value = greatest(figures(values, "cml_buf_x1_mos_bias_off", where, values_path))
    second = simulate("benches/cml_buf_x1_tail_off.sp", ["cells/cml_buf_x1.spice"], "fast", STRESS_VDD,
                      STRESS_TEMP, os.path.join(work, "cml_buf_x1_tail_off"), ["tail_off_v"])
    results.append(result("cml_buf_x1_mos_bias_off_tail", value, second["tail_off_v"],
                          within(value, second["tail_off_v"], 0.03),
                          "greatest mos_off_v within 30 mV of the schematic's tail node, V at fast, 2.835 V, 125 C"))

    hand = slice_hand_ua()
    for value in figures(values, "bias_mirror_slice", "tt", values_path):
        results.append(result("bias_mirror_slice", value, hand, in_ratio(value, hand, 0.9, 1.1),
                              "within 10% of the mirror ratio times 50 uA, uA at tt"))

    hand = decap_hand_pf()
    for value in figures(values, "lane_tap_decoupling", "tt", values_path):
        results.append(result("lane_tap_decoupling", value, hand, in_ratio(value, hand, 0.95, 1.05),
                              "within 5% of the MIM's area and edge capacitance, pF at tt"))
    return results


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
    parser.add_argument("--c-only", required=True, help="spec/values.csv of signoff sim with C only")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--pending", required=True)
    parser.add_argument("--work", required=True)
    args = parser.parse_args(argv)
    try:
        results = run_checks(args.values, args.c_only, args.limits, args.work)
        lines, failed = verdicts(results, listed(args.pending))
    except (CrossError, OSError, KeyError) as error:
        print("cross: %s" % error, file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print("cross: %d checks, %d failed" % (len({item["name"] for item in results}), failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
