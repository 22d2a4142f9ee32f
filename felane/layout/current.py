# ----------------------------------------------------------------------------
# felane/layout/current.py
# Current-density check of stick wires, vias and devices
# ----------------------------------------------------------------------------
#
# Standard library only, so the check runs in either venv and under
# KLayout. Widths and cut counts follow from the stick and the template
# alone, so no PCell is placed.

import argparse
import json
import math
import sys

from felane import template
from felane.layout import sizes, stick

# Limits at 105 C: felane architecture, section 2
PER_WIDTH = {                   # mA per um of width
    "Metal1":    1.0,
    "Metal2":    2.0,
    "Metal3":    2.0,
    "Metal4":    2.0,
    "Metal5":    2.0,
    "TopMetal1": 15.0,
}
PER_CUT = {                     # mA per cut
    "Cont":    0.3,
    "Via1":    0.4,
    "Via2":    0.4,
    "Via3":    0.4,
    "Via4":    0.4,
    "TopVia1": 1.4,
}

# Device limits: rppd per um of width, npn13G2 collector per 0.07 x 0.9 um
# emitter (ICMAX)
RPPD_PER_WIDTH = 1.2            # mA per um
NPN_PER_EMITTER = 3.5           # mA
NPN_EMITTER_LENGTH = 0.9        # um

# A current equal to the capacity passes
TOLERANCE = 1e-9


class CurrentError(Exception):
    pass


# ----------------------------------------------------------------------------
# Currents file
# ----------------------------------------------------------------------------

def load_currents(path, cell):
    """Read build/currents/CELL.json and refuse anything short of whole."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise CurrentError("%s: no currents file; make currents writes it" % path)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CurrentError("%s: not valid JSON (%s)" % (path, error))
    if not isinstance(data, dict):
        raise CurrentError("%s: not a currents file" % path)
    if data.get("cell") != cell:
        raise CurrentError("%s: currents of %s, not of %s" % (path, data.get("cell"), cell))
    if data.get("unit") != "A" or data.get("sense") != "from the net into the device terminal":
        raise CurrentError("%s: unit or sense is not the generator's" % path)
    nets = data.get("nets")
    runs = data.get("runs")
    if not isinstance(nets, dict) or not all(isinstance(net, str) for net in nets.values()):
        raise CurrentError("%s: no net for each terminal" % path)
    if not isinstance(runs, list) or not runs:
        raise CurrentError("%s: no operating point" % path)
    for index, run in enumerate(runs):
        if not isinstance(run, dict) or not isinstance(run.get("name"), str):
            raise CurrentError("%s: run %d has no name" % (path, index + 1))
        currents = run.get("currents")
        if not isinstance(currents, dict) or set(currents) != set(nets):
            raise CurrentError("%s: run %s does not give every terminal's current" % (path, run["name"]))
        for terminal, value in currents.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CurrentError("%s: run %s: %s is not a number" % (path, run["name"], terminal))
    return data


# ----------------------------------------------------------------------------
# Current of one entry
# ----------------------------------------------------------------------------

def entry_current(item, currents):
    """Largest current through an entry, in mA, with the run that sets it.

    Named terminals are added with their sign within each run. An entry
    that names none takes the whole current entering its net.
    """
    nets = currents["nets"]
    net = item["net"]
    named = [terminal.lower() if "." in terminal else terminal for terminal in item.get("carries", [])]
    for terminal in named:
        if terminal not in nets:
            raise CurrentError("carries %s, which the schematic lacks" % terminal)
        if nets[terminal] != net:
            raise CurrentError("on net %s carries %s, which is on net %s" % (net, terminal, nets[terminal]))
    on_net = sorted(terminal for terminal, node in nets.items() if node == net)
    if named and len(on_net) > 1 and set(named) == set(on_net):
        raise CurrentError("carries every terminal of net %s, whose currents add to nothing; "
                           "name the terminals on one side" % net)

    def amount(values):
        if named:
            return abs(sum(values[terminal] for terminal in named))
        into = sum(values[terminal] for terminal in on_net if values[terminal] > 0)
        out_of = -sum(values[terminal] for terminal in on_net if values[terminal] < 0)
        return max(into, out_of)

    return worst(currents, amount)


def worst(currents, amount):
    """Largest amount(currents of a run) over all runs, in mA, and its run."""
    found = None
    for run in currents["runs"]:
        value = amount(run["currents"])
        if found is None or value > found[0]:
            found = (value, run)
    return found[0] * 1e3, found[1]


# ----------------------------------------------------------------------------
# Capacity of one entry
# ----------------------------------------------------------------------------

def width_capacity(layer, width):
    """mA that a line of this width may carry."""
    return width * PER_WIDTH[layer]


def cut_capacity(cut, count):
    """mA that an array of this many cuts may carry."""
    return count * PER_CUT[cut]


def wire_capacity(wire):
    """Capacity in mA, drawn width, and a description of the wire."""
    layer = wire["layer"]
    width = template.wire_width(layer, wire.get("tracks", 1))
    return width_capacity(layer, width), width, "%s %.2f um" % (layer, width)


def via_capacity(via):
    """Capacity in mA, cut count, and the weakest cut layer."""
    layers = stick.via_layers(via["layers"])
    columns, rows = via.get("cuts", [1, 1])
    count = columns * rows
    cuts = [stick.CUTS[(lower, upper)] for lower, upper in zip(layers, layers[1:])]
    weakest = min(cuts, key=lambda cut: PER_CUT[cut])
    return cut_capacity(weakest, count), count, weakest


def check_entry(item, kind, currents):
    """One line of the report; raises CurrentError when the entry falls short."""
    amount, run = entry_current(item, currents)
    basis = "named terminals" if item.get("carries") else "net total"
    if kind == "wire":
        capacity, width, drawn = wire_capacity(item)
        needed = amount / PER_WIDTH[item["layer"]]
        short = "needs %.3f um" % needed
    else:
        capacity, count, weakest = via_capacity(item)
        needed = math.ceil(amount / PER_CUT[weakest] - TOLERANCE)
        drawn = "%d %s cut%s" % (count, weakest, "" if count == 1 else "s")
        short = "needs %d cut%s" % (needed, "" if needed == 1 else "s")
    line = "%-34s %-6s %7.3f mA %7.3f mA  %-20s %s, %s" % (
        item["entry"], item["net"], amount, capacity, drawn, basis, run["name"])
    if amount > capacity * (1 + TOLERANCE):
        raise CurrentError("net %s carries %.3f mA (%s, run %s) but %s holds %.3f mA; %s"
                           % (item["net"], amount, basis, run["name"], drawn, capacity, short))
    return line


def largest(currents, terminal):
    """Largest magnitude of one terminal's current, in mA, and its run."""
    return worst(currents, lambda values: abs(values[terminal]))


def check_device(device, currents):
    """rppd current per width and npn13G2 collector current; None for others."""
    name = device["name"].lower()
    params = device["params"]
    if device["pcell"] == "rppd":
        terminal = name + ".p"
        width = sizes.value(params["w"], "w") * 1e6
        capacity = width * RPPD_PER_WIDTH
        drawn = "rppd w %.2f um" % width
    elif device["pcell"] == "npn13G2":
        terminal = name + ".c"
        length = sizes.value(params["le"], "le") * 1e6
        capacity = int(params["Nx"]) * NPN_PER_EMITTER * length / NPN_EMITTER_LENGTH
        drawn = "npn13G2 Nx %d" % int(params["Nx"])
    else:
        return None
    if terminal not in currents["nets"]:
        raise CurrentError("%s has no current in the currents file" % terminal)
    amount, run = largest(currents, terminal)
    line = "%-34s %-6s %7.3f mA %7.3f mA  %-20s %s, %s" % (
        "device " + device["name"], currents["nets"][terminal], amount, capacity, drawn, terminal, run["name"])
    if amount > capacity * (1 + TOLERANCE):
        raise CurrentError("%s carries %.3f mA (run %s) but %s holds %.3f mA"
                           % (terminal, amount, run["name"], drawn, capacity))
    return line


def check(data, currents):
    """Every wire, via and sized device of a loaded stick; report lines."""
    path = data.get("_path", "<stick>")
    lines = []
    for kind in ("wire", "via"):
        for item in data.get(kind, []):
            try:
                lines.append(check_entry(item, kind, currents))
            except CurrentError as error:
                raise stick.StickError(path, item["entry"], str(error))
    for device in data.get("device", []):
        try:
            line = check_device(device, currents)
        except (CurrentError, sizes.SizeError) as error:
            raise stick.StickError(path, "device " + device["name"], str(error))
        if line:
            lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Current-density check of a stick")
    parser.add_argument("--stick", required=True)
    parser.add_argument("--currents", required=True)
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    try:
        data = stick.load(args.stick)
        currents = load_currents(args.currents, data["cell"])
        lines = check(data, currents)
    except (stick.StickError, CurrentError) as error:
        print("ERROR %s" % error, file=sys.stderr)
        return 1
    header = "%-34s %-6s %10s %10s  %-20s %s" % ("entry", "net", "current", "capacity", "drawn", "basis, worst run")
    text = "\n".join(["current check of %s against %s" % (args.stick, args.currents), header] + lines) + "\n"
    if args.report:
        with open(args.report, "w") as handle:
            handle.write(text)
    print("current check: %s, %d wires, vias and devices within the limits" % (data["cell"], len(lines)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
