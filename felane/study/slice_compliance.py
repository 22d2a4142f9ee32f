# ----------------------------------------------------------------------------
# felane/study/slice_compliance.py
# Tail slice current against drain voltage, schematic probe
# ----------------------------------------------------------------------------
#
# Standard library only. The committed bias_mirror schematic takes 50 uA
# from VCC, and one tail slice hangs from its VBN with its drain held at 0.3,
# 0.6 and 1.2 V. The reference device takes the slice's kind, a fifth of its
# width and its length, and its five resistors take the slice's degeneration.
# With no degeneration the resistors of both are left out. The change from
# 0.3 V to 1.2 V over the current at 0.6 V is the figure of the compliance
# row. --sweep runs the fixed list of slice forms at every point.

import argparse
import concurrent.futures
import math
import os
import re
import sys

from felane.characterise.corners import CORNERS, NGSPICE_ERROR, kit_ngspice, model_lines, run_ngspice, spiceinit

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

POINTS = (("tt", 25, 2.7), ("tt", 125, 2.835), ("slow", 125, 2.835), ("fast", -40, 2.835), ("slow", -40, 2.565))
SLOW_HOT = ("slow", 125, 2.835)
DRAINS = (0.3, 0.6, 1.2)
FIGURE = re.compile(r"^slice_(\d)_ua = (\S+)$")

# Kit device, least model length (um) and corner library of each kind
DEVICES = {
    "lv": ("sg13_lv_nmos", 0.13, None),
    "hv": ("sg13_hv_nmos", 0.45, "cornerMOShv.lib"),
}

# Sweep forms
WIDTHS = (4.0, 8.0, 16.0, 32.0)
LENGTHS = (0.5, 1.0, 2.0, 4.0)
DEGENERATIONS = (1.27, 0.0)
FINGER_WIDTH = 2.0


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def device_model(device, length):
    if device not in DEVICES:
        raise StudyError("no slice device '%s'; choose %s" % (device, " or ".join(DEVICES)))
    model, least, _ = DEVICES[device]
    if length < least - 1e-9:
        raise StudyError("%s length %g um is under the kit's %g um" % (model, length, least))
    return model


def mirror(width, length, degeneration, device="lv"):
    """bias_mirror's schematic with its reference device and resistors resized."""
    model = device_model(device, length)
    if degeneration < 0:
        raise StudyError("degeneration length %g um is negative" % degeneration)
    with open(os.path.join(ROOT, "cells", "bias_mirror.spice")) as handle:
        text = handle.read()

    text, count = re.subn(r"(xmref\n\+ [^\n]*\n\+ )sg13_lv_nmos(\n\+ )w='[^']*' l='[^']*'",
                          r"\g<1>%s\g<2>w='%gu' l='%gu'" % (model, width / 5, length), text)
    if count != 1:
        raise StudyError("bias_mirror.spice has no sg13_lv_nmos reference xmref")

    if degeneration > 0:
        text, count = re.subn(r"(rppd\n\+ )w='1u' l='[^']*'", r"\1w='1u' l='%gu'" % degeneration, text)
        if count != 5:
            raise StudyError("bias_mirror.spice has %d rppd of 1 um width, not 5" % count)
        return text

    # no degeneration: drop the chain, reference source on VEE
    text, count = re.subn(r"(?m)^xrd\d+\n\+ [^\n]*\n\+ rppd\n\+ [^\n]*\n\n?", "", text)
    if count != 5 or "rppd" in text:
        raise StudyError("bias_mirror.spice does not hold exactly 5 rppd xrd1 to xrd5")
    text, count = re.subn(r"(xmref\n\+ \S+ \S+ )\S+( \S+)", r"\1VEE\2", text)
    if count != 1:
        raise StudyError("bias_mirror.spice xmref has no source node")
    return text


def deck(corner, temp, vdd, width, length, fingers, degeneration, device="lv"):
    model = device_model(device, length)
    lines = ["* slice compliance, %s" % form_label((device, width, length, fingers, degeneration))]
    lines += model_lines(corner)
    library = DEVICES[device][2]
    if library:
        lines.append(".lib %s %s" % (os.path.join(kit_ngspice(), "models", library), CORNERS[corner]["mos"]))
    lines += [
        ".include bias_mirror.spice",
        ".temp %d" % temp,
        "vcc VCC 0 %g" % vdd,
        "iref VCC VBN 50u",
        "xbm VBN VCC 0 bias_mirror",
        "vd d 0 %g" % DRAINS[0],
    ]
    if degeneration > 0:
        lines += ["xm d VBN s 0 %s w=%gu l=%gu ng=%d" % (model, width, length, fingers),
                  "xr s 0 0 rppd w=1u l=%gu" % degeneration]
    else:
        lines.append("xm d VBN 0 0 %s w=%gu l=%gu ng=%d" % (model, width, length, fingers))
    lines.append(".control")
    for index, drain in enumerate(DRAINS):
        lines += ["alter vd %g" % drain, "op", "let slice = -i(vd) * 1e6",
                  'echo "slice_%d_ua = $&slice"' % index]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------

def read_currents(status, text, where):
    """Slice current at each drain from ngspice's output; anything short or garbled raises."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if NGSPICE_ERROR.search(line):
            raise StudyError("ngspice reports '%s' at %s" % (line, where))
        if not line.startswith("slice_"):
            continue
        match = FIGURE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or int(match.group(1)) >= len(DRAINS):
            raise StudyError("garbled figure '%s' at %s" % (line, where))
        drain = DRAINS[int(match.group(1))]
        if drain in found:
            raise StudyError("two figures for the %g V drain at %s" % (drain, where))
        found[drain] = value
    if status != 0:
        raise StudyError("ngspice exits with %d at %s" % (status, where))
    missing = [drain for drain in DRAINS if drain not in found]
    if missing:
        raise StudyError("no figure for the %s V drain at %s" % (", ".join("%g" % drain for drain in missing), where))
    return found


def measure(corner, temp, vdd, work, width=4.0, length=0.5, fingers=2, degeneration=1.27, device="lv"):
    """Slice current in uA at each drain of DRAINS, from one ngspice run in work."""
    text = deck(corner, temp, vdd, width, length, fingers, degeneration, device)
    reference = mirror(width, length, degeneration, device)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(work, "bias_mirror.spice"), "w") as handle:
        handle.write(reference)
    with open(os.path.join(work, "deck.sp"), "w") as handle:
        handle.write(text)
    where = "%s, %g C; see %s" % (corner, temp, work)
    try:
        status, output = run_ngspice(work, "deck.sp")
    except OSError as error:
        raise StudyError("ngspice does not run (%s) at %s" % (error, where))
    return read_currents(status, output, where)


def change_pct(currents):
    """Change from the 0.3 V to the 1.2 V drain over the current at 0.6 V."""
    if not currents[0.6] > 0:
        raise StudyError("slice current at the 0.6 V drain is %g uA" % currents[0.6])
    return (currents[1.2] - currents[0.3]) / currents[0.6] * 100


def greatest(changes):
    """Point and change of the largest change in size over the points."""
    if not changes:
        raise StudyError("no change to compare")
    point = max(changes, key=lambda key: abs(changes[key]))
    return point, changes[point]


# ----------------------------------------------------------------------------
# Forms
# ----------------------------------------------------------------------------

def fingers_for(width):
    """Fewest fingers that keep each finger at most FINGER_WIDTH wide."""
    return max(1, math.ceil(width / FINGER_WIDTH - 1e-9))


def sweep_forms():
    """Fixed list of slice forms: device, width, length, fingers, degeneration."""
    forms = []
    for device in DEVICES:
        for width in WIDTHS:
            for length in LENGTHS:
                if length < DEVICES[device][1]:
                    continue
                for degeneration in DEGENERATIONS:
                    forms.append((device, width, length, fingers_for(width), degeneration))
    return forms


def form_label(form):
    device, width, length, fingers, degeneration = form
    return "%s %gx%g ng%d %s" % (device, width, length, fingers,
                                 "rppd%g" % degeneration if degeneration > 0 else "none")


def folder_name(text):
    return re.sub(r"[^A-Za-z0-9.]+", "_", text).strip("_")


def point_label(point):
    return "%s_%d_%g" % point


def run_forms(forms, work, workers):
    """Change in % of every form at every point, one run folder each."""
    jobs = [(form, point) for form in forms for point in POINTS]

    def one(job):
        form, point = job
        device, width, length, fingers, degeneration = form
        folder = os.path.join(work, folder_name(form_label(form)), point_label(point))
        currents = measure(point[0], point[1], point[2], folder, width, length, fingers, degeneration, device)
        return job, currents

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for (form, point), currents in pool.map(one, jobs):
            results.setdefault(form, {})[point] = currents
    return results


def table(results):
    """Compact table lines: change at every point and the greatest per form."""
    heads = ["%s %d" % (corner, temp) for corner, temp, _ in POINTS]
    lines = ["%-24s" % "form" + "".join("%10s" % head for head in heads) + "%10s" % "greatest"]
    summary = {}
    for form, found in results.items():
        changes = {point: change_pct(found[point]) for point in POINTS}
        _, worst = greatest(changes)
        summary[form] = (worst, changes[SLOW_HOT])
        lines.append("%-24s" % form_label(form) + "".join("%9.1f%%" % changes[point] for point in POINTS)
                     + "%9.1f%%" % worst)
    best = min(summary, key=lambda form: abs(summary[form][0]))
    best_hot = min(summary, key=lambda form: abs(summary[form][1]))
    lines.append("best form over the points: %s, %.1f%%" % (form_label(best), summary[best][0]))
    lines.append("best form at %s %d C: %s, %.1f%%" % (SLOW_HOT[0], SLOW_HOT[1], form_label(best_hot),
                                                        summary[best_hot][1]))
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Tail slice current against drain voltage")
    parser.add_argument("--device", choices=sorted(DEVICES), default="lv")
    parser.add_argument("--width", type=float, default=4.0, help="slice width, um")
    parser.add_argument("--length", type=float, default=0.5, help="slice length, um")
    parser.add_argument("--fingers", type=int, default=2)
    parser.add_argument("--degeneration", type=float, default=1.27, help="rppd length, um, 1 um wide; 0 for none")
    parser.add_argument("--sweep", action="store_true", help="run the fixed list of slice forms")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "study", "slice_compliance"))
    args = parser.parse_args(argv)

    if args.sweep:
        forms = sweep_forms()
        print("%d forms at %d points, fingers of at most %g um" % (len(forms), len(POINTS), FINGER_WIDTH))
        try:
            lines = table(run_forms(forms, args.work, args.workers))
        except StudyError as error:
            print("slice_compliance: %s" % error, file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    form = (args.device, args.width, args.length, args.fingers, args.degeneration)
    print("slice %s" % form_label(form))
    print("%-6s %5s %6s %9s %9s %9s %8s" % ("corner", "temp", "vdd", "0.3 V", "0.6 V", "1.2 V", "change"))
    for point in POINTS:
        corner, temp, vdd = point
        folder = os.path.join(args.work, folder_name(form_label(form)), point_label(point))
        try:
            found = measure(corner, temp, vdd, folder, args.width, args.length, args.fingers,
                            args.degeneration, args.device)
            change = change_pct(found)
        except StudyError as error:
            print("slice_compliance: %s" % error, file=sys.stderr)
            return 1
        print("%-6s %5d %6.3f %9.1f %9.1f %9.1f %7.1f%%" % (
            corner, temp, vdd, found[0.3], found[0.6], found[1.2], change))
    return 0


if __name__ == "__main__":
    sys.exit(main())
