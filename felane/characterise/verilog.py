# ----------------------------------------------------------------------------
# felane/characterise/verilog.py
# Verilog models with delays from the Liberty files
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

from felane.characterise.liberty import (VERILOG_POINT, CharacteriseError, least, greatest, members, read_library,
                                         table_at)

GENERATOR = "felane/characterise/verilog.py"
SIGNAL = re.compile(r"^(!?)([A-Za-z_][A-Za-z0-9_]*)$")

# Liberty constraints and the Verilog check each becomes
CHECKS = {"setup_falling": "setup", "hold_falling": "hold", "min_pulse_width": "width"}


def corner_name(library, path):
    name = library.args[0] if library.args else ""
    if not name.startswith("felane_"):
        raise CharacteriseError("%s: library %s is not felane_CORNER" % (path, name or "with no name"))
    return name[len("felane_"):]


def cell_pins(cell, path):
    """Signal pins of a cell in file order: (name, direction, function)."""
    found = []
    for pin in members(cell, "pin"):
        direction = pin.attributes.get("direction")
        if direction not in ("input", "output"):
            raise CharacteriseError("%s: %s pin %s has direction %s" % (path, cell.args[0], pin.args[0], direction))
        found.append((pin.args[0], direction, pin.attributes.get("function")))
    return found


def gate(output, function, path):
    """buf or not for a function of one pin."""
    match = SIGNAL.match((function or "").replace(" ", ""))
    if not match:
        raise CharacteriseError("%s: function '%s' of %s is not one pin or its inverse" % (path, function, output))
    return "%s (%s, %s);" % ("not" if match.group(1) else "buf", output, match.group(2))


def arc_delays(cell, path):
    """{(input, output): (rise, fall)} at the reference slew and load, in ps; edge arcs as 'posedge INPUT'."""
    found = {}
    slew_ps, load_ff = VERILOG_POINT[0] * 1e12, VERILOG_POINT[1] * 1e15
    for pin in members(cell, "pin"):
        for timing in members(pin, "timing"):
            source = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            if kind in CHECKS:
                continue
            if kind == "rising_edge":
                source = "posedge " + source
            elif kind != "combinational":
                raise CharacteriseError("%s: arc %s to %s has timing_type %s" % (path, source, pin.args[0], kind))
            tables = {table.kind: table for table in timing.groups}
            if "cell_rise" not in tables or "cell_fall" not in tables:
                raise CharacteriseError("%s: arc %s to %s lacks cell_rise or cell_fall" % (path, source, pin.args[0]))
            found[(source, pin.args[0])] = tuple(table_at(tables[kind], slew_ps, load_ff, path)
                                                 for kind in ("cell_rise", "cell_fall"))
    return found


def point_value(table, path):
    """The one value of a constraint table."""
    rows = table.attributes.get("values", [])
    words = rows[0][0].split(",") if len(rows) == 1 and len(rows[0]) == 1 else []
    try:
        (value,) = [float(word) for word in words]
    except ValueError:
        raise CharacteriseError("%s: constraint %s is not one number" % (path, table.kind))
    return value


def latch_checks(cell, path):
    """Latch group and timing checks of a cell, or None for a cell with no latch group."""
    groups = members(cell, "latch")
    if not groups:
        return None
    if len(groups) != 1 or len(groups[0].args) != 2:
        raise CharacteriseError("%s: %s has not one latch group with two variables" % (path, cell.args[0]))
    latch = groups[0]
    enable, data = latch.attributes.get("enable"), latch.attributes.get("data_in")
    if not enable or not data or not SIGNAL.match(enable) or not SIGNAL.match(data) or enable.startswith("!"):
        raise CharacteriseError("%s: latch of %s needs a plain enable and data_in" % (path, cell.args[0]))
    values = {}
    for pin in members(cell, "pin"):
        for timing in members(pin, "timing"):
            kind = timing.attributes.get("timing_type")
            if kind not in CHECKS:
                continue
            expected = (data, enable) if kind != "min_pulse_width" else (enable, enable)
            if (pin.args[0], timing.attributes.get("related_pin")) != expected:
                raise CharacteriseError("%s: %s of %s against %s is not the latch's"
                                        % (path, kind, pin.args[0], timing.attributes.get("related_pin")))
            tables = {table.kind: point_value(table, path) for table in timing.groups}
            wanted = ("rise_constraint",) if kind == "min_pulse_width" else ("rise_constraint", "fall_constraint")
            if sorted(tables) != sorted(wanted):
                raise CharacteriseError("%s: %s of %s has tables %s, not %s"
                                        % (path, kind, pin.args[0], ", ".join(sorted(tables)), ", ".join(wanted)))
            if CHECKS[kind] in values:
                raise CharacteriseError("%s: %s of %s is given twice" % (path, kind, pin.args[0]))
            values[CHECKS[kind]] = greatest(tables.values())
    missing = [name for name in ("setup", "hold", "width") if name not in values]
    if missing:
        raise CharacteriseError("%s: latch %s has no %s" % (path, cell.args[0], ", ".join(missing)))
    return {"state": tuple(latch.args), "enable": enable, "data": data, "values": values}


def read_views(paths):
    """{corner: {cell: (pins, delays, latch)}} of every Liberty file."""
    views = {}
    for path in paths:
        library = read_library(path)
        corner = corner_name(library, path)
        if corner in views:
            raise CharacteriseError("%s: corner %s is given twice" % (path, corner))
        views[corner] = {cell.args[0]: (cell_pins(cell, path), arc_delays(cell, path), latch_checks(cell, path))
                         for cell in members(library, "cell")}
    return views


def spread(values_by_corner, typical):
    """Least, typical and greatest value over the corners."""
    values = list(values_by_corner.values())
    return least(values), values_by_corner[typical], greatest(values)


def corner_spread(views, cell, typical, pick, what):
    """least:typical:greatest of one figure over the corners."""
    values = {}
    for corner, cells in views.items():
        try:
            values[corner] = pick(cells[cell])
        except KeyError:
            raise CharacteriseError("cell %s has no %s at %s" % (cell, what, corner))
    return ":".join("%.3f" % value for value in spread(values, typical))


def latch_lines(latch, output):
    """Behavioural latch, opening while the enable is high. The stored value
    starts unknown, as the circuit has no power-up state of its own."""
    state, state_n = latch["state"]
    return ["", "  reg %s;" % state, "  wire %s;" % state_n, "",
            "  // %s unknown until %s has first been high" % (output, latch["enable"]),
            "  always @(%s or %s)" % (latch["enable"], latch["data"]),
            "    if (%s)" % latch["enable"], "      %s <= %s;" % (state, latch["data"]), "",
            "  not (%s, %s);" % (state_n, state)]


def module_text(cell, views, typical, names):
    pins, _, latch = views[typical][cell]
    for corner, cells in views.items():
        if cell not in cells or cells[cell][0] != pins:
            raise CharacteriseError("cell %s has other pins at %s than at %s" % (cell, corner, typical))
        if (cells[cell][2] or {}).get("state") != (latch or {}).get("state"):
            raise CharacteriseError("cell %s has another latch at %s than at %s" % (cell, corner, typical))
    lines = ["// Generated by %s from %s. Do not edit." % (GENERATOR, ", ".join(names)),
             "`timescale 1ps/1fs", "", "module %s (%s);" % (cell, ", ".join(name for name, _, _ in pins))]
    lines += ["  %-6s %s;" % (direction, name) for name, direction, _ in pins]
    if latch:
        stored = [name for name, direction, function in pins if direction == "output" and function == latch["state"][0]]
        if len(stored) != 1:
            raise CharacteriseError("cell %s has %d outputs of its stored value" % (cell, len(stored)))
        lines += latch_lines(latch, stored[0])
    gates = ["  " + gate(name, function, cell) for name, direction, function in pins if direction == "output"]
    if gates:
        lines += [""] + gates
    arcs = sorted(views[typical][cell][1])
    functions = {name: function for name, _, function in pins}
    if arcs:
        corners = sorted(views)
        lines += ["", "  // rise and fall at %g ps input slew and %g fF load, least:%s:greatest over %s and %s"
                  % (VERILOG_POINT[0] * 1e12, VERILOG_POINT[1] * 1e15, typical, ", ".join(corners[:-1]), corners[-1]),
                  "  specify"]
        for arc in arcs:
            edges = [corner_spread(views, cell, typical, lambda view: view[1][arc][edge], "arc %s to %s" % arc)
                     for edge in (0, 1)]
            target = arc[1]
            if arc[0].startswith("posedge "):
                if not latch:
                    raise CharacteriseError("cell %s has an edge arc %s to %s and no latch" % (cell, arc[0], arc[1]))
                sign = "-" if functions.get(arc[1]) == latch["state"][1] else "+"
                target = "(%s %s: %s)" % (arc[1], sign, latch["data"])
            lines.append("    (%s => %s) = (%s);" % (arc[0], target, ", ".join(edges)))
        if latch:
            limits = {name: corner_spread(views, cell, typical, lambda view: view[2]["values"][name], name)
                      for name in ("setup", "hold", "width")}
            lines += ["", "    // greater of D rising and falling, against the closing edge",
                      "    $setup(%s, negedge %s, %s);" % (latch["data"], latch["enable"], limits["setup"]),
                      "    $hold(negedge %s, %s, %s);" % (latch["enable"], latch["data"], limits["hold"]),
                      "    $width(posedge %s, %s);" % (latch["enable"], limits["width"])]
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog models from the Liberty files")
    parser.add_argument("--lib", nargs="+", required=True, help="felane_CORNER.lib of every corner")
    parser.add_argument("--typical", required=True, help="corner of the typical delays")
    parser.add_argument("--out", required=True, help="folder of CELL.v")
    args = parser.parse_args(argv)
    try:
        views = read_views(args.lib)
        if args.typical not in views:
            raise CharacteriseError("no Liberty file of corner %s" % args.typical)
        names = [os.path.basename(path) for path in args.lib]
        os.makedirs(args.out, exist_ok=True)
        for cell in views[args.typical]:
            with open(os.path.join(args.out, cell + ".v"), "w") as handle:
                handle.write(module_text(cell, views, args.typical, names))
    except (CharacteriseError, OSError) as error:
        print("verilog: %s" % error, file=sys.stderr)
        return 1
    print("verilog: %d models in %s" % (len(views[args.typical]), args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
