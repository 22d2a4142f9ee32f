# ----------------------------------------------------------------------------
# felane/study/slice_compliance.py
# Tail slice current against drain voltage, schematic probe
# ----------------------------------------------------------------------------
#
# Standard library only. The committed bias_mirror schematic takes 50 uA
# from VCC, and one tail slice of the sizes given hangs from its VBN with
# its drain held at 0.3, 0.6 and 1.2 V. The reference device is scaled with
# the slice, a fifth of its width at its length, and its five degeneration
# resistors take the slice's own. Prints the slice current at each drain and
# the change from 0.3 V to 1.2 V over the current at 0.6 V, the figure of the
# compliance row, at the corners and temperatures that bound it.

import argparse
import os
import re
import sys

from felane.characterise.corners import NGSPICE_ERROR, model_lines, run_ngspice, spiceinit

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

POINTS = (("tt", 25, 2.7), ("tt", 125, 2.835), ("slow", 125, 2.835), ("fast", -40, 2.835), ("slow", -40, 2.565))
DRAINS = (0.3, 0.6, 1.2)
FIGURE = re.compile(r"^slice_(\d)_ua = (\S+)$")


def mirror(width, length, degeneration):
    """bias_mirror's schematic with its reference device and resistors resized."""
    with open(os.path.join(ROOT, "cells", "bias_mirror.spice")) as handle:
        text = handle.read()
    text = re.sub(r"(xmref\n\+ [^\n]*\n\+ sg13_lv_nmos\n\+ )w='[^']*' l='[^']*'",
                  r"\1w='%gu' l='%gu'" % (width / 5, length), text)
    return re.sub(r"(rppd\n\+ )w='1u' l='[^']*'", r"\1w='1u' l='%gu'" % degeneration, text)


def deck(corner, temp, vdd, width, length, fingers, degeneration):
    lines = ["* slice compliance, w %g um, l %g um, ng %d" % (width, length, fingers)]
    lines += model_lines(corner)
    lines += [
        ".include bias_mirror.spice",
        ".temp %d" % temp,
        "vcc VCC 0 %g" % vdd,
        "iref VCC VBN 50u",
        "xbm VBN VCC 0 bias_mirror",
        "vd d 0 %g" % DRAINS[0],
        "xm d VBN s 0 sg13_lv_nmos w=%gu l=%gu ng=%d" % (width, length, fingers),
        "xr s 0 0 rppd w=1u l=%gu" % degeneration,
        ".control",
    ]
    for index, drain in enumerate(DRAINS):
        lines += ["alter vd %g" % drain, "op", "let slice = -i(vd) * 1e6",
                  'echo "slice_%d_ua = $&slice"' % index]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class StudyError(Exception):
    pass


def measure(corner, temp, vdd, work, width=4.0, length=0.5, fingers=2, degeneration=1.27):
    """Slice current in uA at each drain of DRAINS, from one ngspice run in work."""
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    with open(os.path.join(work, "bias_mirror.spice"), "w") as handle:
        handle.write(mirror(width, length, degeneration))
    with open(os.path.join(work, "deck.sp"), "w") as handle:
        handle.write(deck(corner, temp, vdd, width, length, fingers, degeneration))
    status, text = run_ngspice(work, "deck.sp")
    found = {}
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise StudyError("ngspice reports '%s' at %s, %g C; see %s" % (line.strip(), corner, temp, work))
        match = FIGURE.match(line.strip())
        if match:
            found[DRAINS[int(match.group(1))]] = float(match.group(2))
    if status != 0 or sorted(found) != sorted(DRAINS):
        raise StudyError("ngspice failed at %s, %g C; see %s" % (corner, temp, work))
    return found


def change_pct(currents):
    """Change from the 0.3 V to the 1.2 V drain over the current at 0.6 V."""
    return (currents[1.2] - currents[0.3]) / currents[0.6] * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tail slice current against drain voltage")
    parser.add_argument("--width", type=float, default=4.0, help="slice width, um")
    parser.add_argument("--length", type=float, default=0.5, help="slice length, um")
    parser.add_argument("--fingers", type=int, default=2)
    parser.add_argument("--degeneration", type=float, default=1.27, help="rppd length, um, 1 um wide")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "study", "slice_compliance"))
    args = parser.parse_args(argv)
    print("slice w %g um, l %g um, ng %d, rppd l %g um" % (args.width, args.length, args.fingers, args.degeneration))
    print("%-6s %5s %6s %9s %9s %9s %8s" % ("corner", "temp", "vdd", "0.3 V", "0.6 V", "1.2 V", "change"))
    for corner, temp, vdd in POINTS:
        try:
            found = measure(corner, temp, vdd, args.work, args.width, args.length, args.fingers, args.degeneration)
        except StudyError as error:
            print("slice_compliance: %s" % error, file=sys.stderr)
            return 1
        print("%-6s %5d %6.3f %9.1f %9.1f %9.1f %7.1f%%" % (
            corner, temp, vdd, found[0.3], found[0.6], found[1.2], change_pct(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
