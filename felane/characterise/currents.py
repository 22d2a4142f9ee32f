# ----------------------------------------------------------------------------
# felane/characterise/currents.py
# Device terminal currents at the stress corners
# ----------------------------------------------------------------------------
#
# Standard library only. Every device terminal and port of the cell's
# schematic is fed through its own 0 V source, so each operating point
# gives the current that flows from the net into that terminal, or out of
# the cell at a port.

import argparse
import concurrent.futures
import itertools
import json
import math
import os
import re
import sys

from felane.characterise import read_toml
from felane.characterise.corners import CORNERS, model_lines, run_ngspice, spiceinit
from felane.layout import sizes

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GENERATOR = "felane/characterise/currents.py"

# VBN source: the bias_mirror schematic with its reference from VCC
BIAS_CELL      = "bias_mirror"
BIAS_NETLIST   = os.path.join(ROOT, "cells", BIAS_CELL + ".spice")
BIAS_REFERENCE = 50e-6

# ----------------------------------------------------------------------------
# Stress conditions
# ----------------------------------------------------------------------------

VCC          = 2.835
TEMPERATURES = (-40, 125)

SUPPLIES = ("VCC", "VEE")
BIAS     = "VBN"

# ngspice falls back to gmin stepping wherever the first Newton step fails,
# as it does for npn13G2 at 125 C, and that drops every .nodeset, so a
# stored pair seeded only by .nodeset settles at its balanced point. A
# stored value is therefore also pulled in by a current out of the output
# that stores the low level, swept from FORCE to zero, and the operating
# point is the last step, where the cell is its own again. NODESET_VBE
# only places the seed; the replica sets the levels themselves.
FORCE       = 1e-3
FORCE_STEPS = 20
NODESET_VBE = 0.85

# A stored pair closer than this has settled at its balanced point.
LEAST_STORED_DIFFERENCE = 0.10

# Sum of a device's terminal currents that still counts as zero
KCL_ABSOLUTE = 1e-9
KCL_RELATIVE = 1e-6

# Every run takes reltol 1e-4, because at ngspice's default of 1e-3 a
# stored state of qcml_latch stopped with 62 nA left over on a 1.5 mA HBT.
# At 1e-6 hbt_latch finds no operating point at fast and -40 C.
RELTOL = 1e-4

EXPRESSION = re.compile(r"^[0-9vcbe.+\-*/() ]+$")


class CurrentsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load_config(path, cell):
    """Levels and the port roles of one cell."""
    config = read_toml(path, CurrentsError)
    levels = config.get("levels", {})
    for name, pair in levels.items():
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(text, str) for text in pair)):
            raise CurrentsError("%s: level %s must be [high, low]" % (path, name))
        for text in pair:
            if not EXPRESSION.match(text) or re.sub(r"\b(vcc|vbe)\b|[0-9.+\-*/() ]", "", text):
                raise CurrentsError("%s: level %s: '%s' may use vcc, vbe and numbers only" % (path, name, text))
    found = [entry for entry in config.get("cell", []) if entry.get("name") == cell]
    if len(found) != 1:
        raise CurrentsError("%s: %s must have exactly one [[cell]] entry" % (path, cell))
    entry = found[0]
    for key in entry:
        if key not in ("name", "inputs", "stored", "outputs"):
            raise CurrentsError("%s: %s: unknown key %s" % (path, cell, key))
    for key in ("inputs", "stored"):
        for pair in entry.get(key, []):
            if not (isinstance(pair, list) and len(pair) == 3):
                raise CurrentsError("%s: %s: each of %s is [true, complement, level]" % (path, cell, key))
            if pair[2] not in levels:
                raise CurrentsError("%s: %s: level %s is not defined" % (path, cell, pair[2]))
    for pair in entry.get("stored", []):
        for port in pair[:2]:
            if port not in entry.get("outputs", []):
                raise CurrentsError("%s: %s: stored %s is not an output" % (path, cell, port))
    return levels, entry


def port_roles(ports, entry, cell):
    """Every port's role; a port the configuration leaves out is refused."""
    roles = {}
    for port in ports:
        if port in SUPPLIES:
            roles[port] = "supply"
        elif port == BIAS:
            roles[port] = "bias"
    for pair in entry.get("inputs", []):
        for port in pair[:2]:
            roles[port] = "input"
    for port in entry.get("outputs", []):
        roles[port] = "output"
    unknown = sorted(set(roles) - set(ports))
    if unknown:
        raise CurrentsError("%s: %s named in the configuration but not a port" % (cell, ", ".join(unknown)))
    missing = [port for port in ports if port not in roles]
    if missing:
        raise CurrentsError("%s: ports %s have no role (input, output, supply or bias)" % (cell, ", ".join(missing)))
    return roles


def states(entry):
    """Every static input state and, for a storing cell, stored value."""
    pairs = entry.get("inputs", []) + entry.get("stored", [])
    found = []
    for values in itertools.product((1, 0), repeat=len(pairs)):
        inputs = {pair[0]: value for pair, value in zip(entry.get("inputs", []), values)}
        stored = {pair[0]: value for pair, value in zip(entry.get("stored", []), values[len(entry.get("inputs", [])):])}
        found.append((inputs, stored))
    return found


def state_label(inputs, stored):
    words = ["%s=%d" % item for item in inputs.items()] + ["stored %s=%d" % item for item in stored.items()]
    return " ".join(words) or "static"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def subcircuit_ports(text, cell):
    for words in sizes.statements(text):
        if words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CurrentsError("no subcircuit %s in the netlist" % cell)


def measured_devices(text, cell):
    """Device lines with every terminal on its own node, and the probe list."""
    lines = []
    probes = []
    for name, model, params, terminals in sizes.devices(text, cell):
        inner = []
        for terminal, node in terminals:
            index = len(probes)
            probes.append(("%s.%s" % (name, terminal), node))
            inner.append("t%d" % index)
            lines.append("vt%d %s t%d 0" % (index, node, index))
        settings = " ".join("%s=%s" % item for item in params.items())
        lines.append("x%s %s %s %s" % (name, " ".join(inner), model, settings))
    return lines, probes


def port_probes(ports, probes):
    """A 0 V source from each port to the fixture outside it."""
    lines = []
    for port in ports:
        index = len(probes)
        probes.append((port, port))
        lines.append("vt%d %s o_%s 0" % (index, port, port))
    return lines


def level_expression(text):
    """A level in the deck's terms: vbe is read from the replica."""
    text = re.sub(r"\bvbe\b", "(v(o_VCC)-v(rep))", text)
    return re.sub(r"\bvcc\b", "v(o_VCC)", text)


def level_value(text, vbe):
    return eval(text, {"__builtins__": {}}, {"vcc": VCC, "vbe": vbe})


def deck(cell, netlist_lines, levels, entry, corner, temperature, inputs, stored):
    lines = ["* currents of %s at %s, %d C, %s" % (cell, corner, temperature, state_label(inputs, stored))]
    lines += model_lines(corner)
    lines.append(".temp %d" % temperature)
    lines.append(".options reltol=%g" % RELTOL)
    lines += [
        "vcc o_VCC 0 %.3f" % VCC,
        "vvee o_VEE 0 0",
        "iref o_VCC o_VBN %g" % BIAS_REFERENCE,
    ]
    # The bias cell itself takes the reference alone.
    if cell != BIAS_CELL:
        lines += [".include %s" % BIAS_NETLIST, "xbias o_VBN o_VCC 0 %s" % BIAS_CELL]
    lines += [
        "irep rep 0 1m",
        "xrep o_VCC o_VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u",
    ]
    for true, complement, level in entry.get("inputs", []):
        high, low = levels[level]
        value = inputs[true]
        lines.append("bin_%s o_%s 0 V = %s" % (true, true, level_expression(high if value else low)))
        lines.append("bin_%s o_%s 0 V = %s" % (complement, complement, level_expression(low if value else high)))

    for true, complement, level in entry.get("stored", []):
        high, low = (level_value(text, NODESET_VBE) for text in levels[level])
        lines.append(".nodeset v(%s)=%.4f v(%s)=%.4f"
                     % (true, high if stored[true] else low, complement, low if stored[true] else high))
        lines.append("gforce_%s o_%s 0 force 0 %g" % (true, complement if stored[true] else true, FORCE))
    if stored:
        lines.append("vforce force 0 0")
    lines += netlist_lines
    analysis = "dc vforce 1 0 %g" % (-1.0 / FORCE_STEPS) if stored else "op"
    lines += [".control", "set filetype=ascii", analysis, "write op.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_raw(path):
    """Names and values of the last point of an ASCII raw file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise CurrentsError("%s: ngspice wrote no result" % path)
    names = []
    values = []
    points = None
    section = None
    for line in text.splitlines():
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
            continue
        if line.startswith("Variables:"):
            section = "names"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        if section == "names" and line.strip():
            names.append(line.split()[1].lower())
        elif section == "values" and line.strip():
            values.append(float(line.split()[-1]))
    if not names or not points or len(values) != len(names) * points:
        raise CurrentsError("%s: %d names, %s points and %d values" % (path, len(names), points, len(values)))
    return dict(zip(names, values[-len(names):]))


def run_one(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    raw = os.path.join(folder, "op.raw")
    if os.path.exists(raw):
        os.remove(raw)
    status, text = run_ngspice(folder, "deck.sp")
    with open(os.path.join(folder, "ngspice.out"), "w") as out:
        out.write(text)
    if status != 0:
        raise CurrentsError("%s: ngspice exited with %d" % (folder, status))
    return read_raw(raw)


def terminal_currents(values, probes, folder):
    currents = {}
    for index, (terminal, _) in enumerate(probes):
        key = "vt%d#branch" % index
        value = values.get(key, values.get("i(vt%d)" % index))
        if value is None or not math.isfinite(value):
            raise CurrentsError("%s: no finite current for %s" % (folder, terminal))
        currents[terminal] = value
    devices = {}
    for terminal, value in currents.items():
        if "." not in terminal:
            continue
        devices.setdefault(terminal.split(".")[0], []).append(value)
    for device, values_of in devices.items():
        total = sum(values_of)
        if abs(total) > KCL_ABSOLUTE + KCL_RELATIVE * max(abs(value) for value in values_of):
            raise CurrentsError("%s: terminal currents of %s sum to %.3g A" % (folder, device, total))
    return currents


def temperature_name(temperature):
    return ("m%d" % -temperature) if temperature < 0 else "%d" % temperature


def collect(cell, netlist_path, config_path, work, jobs):
    with open(netlist_path) as handle:
        text = handle.read()
    levels, entry = load_config(config_path, cell)
    ports = subcircuit_ports(text, cell)
    port_roles(ports, entry, cell)
    netlist_lines, probes = measured_devices(text, cell)
    netlist_lines += port_probes(ports, probes)

    jobs_list = []
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            for number, (inputs, stored) in enumerate(states(entry)):
                name = "%s_%s_s%d" % (corner, temperature_name(temperature), number)
                body = deck(cell, netlist_lines, levels, entry, corner, temperature, inputs, stored)
                jobs_list.append((name, corner, temperature, inputs, stored, body))

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, os.path.join(work, job[0]), job[5]) for job in jobs_list]
        results = [future.result() for future in futures]

    runs = []
    for (name, corner, temperature, inputs, stored, _), values in zip(jobs_list, results):
        folder = os.path.join(work, name)
        if stored and abs(values.get("v(force)", 1.0)) > 1e-9:
            raise CurrentsError("%s: the force sweep did not end at zero" % folder)
        outputs = {}
        for port in entry.get("outputs", []):
            outputs[port] = values.get("v(%s)" % port.lower(), values.get(port.lower()))
            if outputs[port] is None:
                raise CurrentsError("%s: no voltage for output %s" % (folder, port))
        # In a transparent clock state the pair follows its data, so only a
        # balanced pair is refused.
        for true, complement, _ in entry.get("stored", []):
            difference = outputs[true] - outputs[complement]
            if abs(difference) < LEAST_STORED_DIFFERENCE:
                raise CurrentsError("%s: stored pair %s, %s settled at its balanced point (%.3f V apart)"
                                    % (folder, true, complement, difference))
        runs.append({
            "name": name,
            "corner": corner,
            "temperature": temperature,
            "vcc": VCC,
            "state": state_label(inputs, stored),
            "outputs": outputs,
            "currents": terminal_currents(values, probes, folder),
        })
    return {
        "generator": GENERATOR,
        "cell": cell,
        "unit": "A",
        "sense": "from the net into the device terminal",
        "ports": "a port's current leaves the cell; outputs are left open",
        "bias": "VBN from %g uA into cells/%s.spice" % (BIAS_REFERENCE * 1e6, BIAS_CELL),
        "nets": {terminal: node for terminal, node in probes},
        "runs": runs,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device terminal currents at the stress corners")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        print("currents: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        result = collect(args.cell, args.netlist, args.config, args.work, args.jobs)
    except (CurrentsError, sizes.SizeError, OSError) as error:
        print("currents: %s" % error, file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    partial = args.out + ".partial"
    with open(partial, "w") as handle:
        json.dump(result, handle, indent=1, sort_keys=True)
        handle.write("\n")
    os.replace(partial, args.out)
    print("currents: %s, %d operating points, written to %s" % (args.cell, len(result["runs"]), args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
