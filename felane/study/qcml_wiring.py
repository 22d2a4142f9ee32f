# ----------------------------------------------------------------------------
# felane/study/qcml_wiring.py
# qcml_latch netlist with wiring estimates, for sizing studies
# ----------------------------------------------------------------------------
#
# The copy carries the wiring estimates of the latch study, and may have
# sizes changed or devices left out. It is written under build/ for
#   signoff sim signoff/felane.toml BENCH --schematic -D qcml_schematic=OUT
# and is never signed off.

import argparse
import sys

from felane.layout import sizes

GENERATOR = "felane/study/qcml_wiring.py"
CELL = "qcml_latch"

# Wiring estimates
OUTPUT_CAP     = "8f"
INNER_CAP      = "4f"
LOAD_SERIES    = 60
OUTPUTS        = ("Q", "Q_N")
INNER_NODES    = ("data", "hold", "tail", "bq", "bqn", "eq", "eqn")
LOAD_RESISTORS = {"xrlq": "Q", "xrlqn": "Q_N"}


class WiringError(Exception):
    pass


def parse_change(text):
    """'rlq,rlqn:w=6u' as ([instance names], key, value)."""
    try:
        names, setting = text.split(":", 1)
        key, value = setting.split("=", 1)
    except ValueError:
        raise WiringError("'%s' is not NAMES:KEY=VALUE" % text)
    names = [name.strip() for name in names.split(",") if name.strip()]
    if not names or not key or not value:
        raise WiringError("'%s' is not NAMES:KEY=VALUE" % text)
    try:
        sizes.value(value, key)
    except sizes.SizeError as error:
        raise WiringError(str(error))
    return names, key, value


def subcircuit_lines(netlist_text):
    """Statements of the qcml_latch subcircuit, header to .ends."""
    body = []
    inside = False
    for words in sizes.statements(netlist_text):
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == CELL:
            inside = True
        if inside:
            body.append(words)
            if head == ".ends":
                return body
    raise WiringError("the netlist holds no complete subcircuit %s" % CELL)


def apply_change(body, names, key, value):
    wanted = {"x" + name.lower() for name in names}
    found = set()
    for words in body:
        name = words[0].lower()
        if name not in wanted:
            continue
        for index, word in enumerate(words):
            if word.split("=", 1)[0].lower() == key.lower() and "=" in word:
                words[index] = "%s='%s'" % (word.split("=", 1)[0], value)
                found.add(name)
                break
        else:
            raise WiringError("%s has no parameter %s" % (name[1:], key))
    missing = sorted(wanted - found)
    if missing:
        raise WiringError("%s has no instance %s" % (CELL, ", ".join(name[1:] for name in missing)))


def drop_devices(body, names):
    """The body without the named devices, which must all be there."""
    wanted = {"x" + name.lower() for name in names}
    missing = sorted(wanted - {words[0].lower() for words in body})
    if missing:
        raise WiringError("%s has no instance %s" % (CELL, ", ".join(name[1:] for name in missing)))
    return [words for words in body if words[0].lower() not in wanted]


def add_wiring(body, series=LOAD_SERIES):
    """Series load wiring and node capacitance, before .ends."""
    nodes = {word for words in body[1:-1] for word in words[1:] if "=" not in word}
    for node in OUTPUTS + INNER_NODES:
        if node not in nodes:
            raise WiringError("%s has no node %s" % (CELL, node))
    lines = []
    for resistor, output in LOAD_RESISTORS.items():
        for words in body:
            if words[0].lower() == resistor:
                if words[2] != output:
                    raise WiringError("%s ends on %s, not %s" % (resistor[1:], words[2], output))
                words[2] = "wire_" + output
                break
        else:
            raise WiringError("%s has no instance %s" % (CELL, resistor[1:]))
        lines.append(["rwire_%s" % output, "wire_" + output, output, "%g" % series])
    for node in OUTPUTS:
        lines.append(["cwire_%s" % node, node, "VEE", OUTPUT_CAP])
    for node in INNER_NODES:
        lines.append(["cwire_%s" % node, node, "VEE", INNER_CAP])
    return body[:-1] + lines + body[-1:]


def variant(netlist_text, changes=(), wiring=True, series=LOAD_SERIES, dropped=()):
    if series < 0:
        raise WiringError("a series resistance of %g ohm is negative" % series)
    body = subcircuit_lines(netlist_text)
    for names, key, value in changes:
        apply_change(body, names, key, value)
    if dropped:
        body = drop_devices(body, dropped)
    if wiring:
        body = add_wiring(body, series)
    described = ", ".join(["%s %s=%s" % (",".join(names), key, value) for names, key, value in changes]
                          + ["without %s" % name for name in dropped])
    header = "* Study netlist written by %s: %s%s\n" % (
        GENERATOR, "wiring estimates with %g ohm at each load" % series if wiring else "no wiring",
        "; " + described if described else "")
    return header + "\n".join(" ".join(words) for words in body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="qcml_latch netlist with wiring estimates")
    parser.add_argument("--netlist", default="cells/qcml_latch.spice")
    parser.add_argument("--out", required=True)
    parser.add_argument("--size", action="append", default=[], metavar="NAMES:KEY=VALUE")
    parser.add_argument("--drop", action="append", default=[], metavar="NAME", help="leave a device out")
    parser.add_argument("--series", type=float, default=LOAD_SERIES, help="ohm in series with each load")
    parser.add_argument("--no-wiring", action="store_true")
    arguments = parser.parse_args(argv)
    try:
        changes = [parse_change(text) for text in arguments.size]
        with open(arguments.netlist) as handle:
            text = variant(handle.read(), changes, wiring=not arguments.no_wiring, series=arguments.series,
                           dropped=arguments.drop)
        with open(arguments.out, "w") as handle:
            handle.write(text)
    except (WiringError, OSError) as error:
        print("qcml_wiring: %s" % error, file=sys.stderr)
        return 1
    print(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
