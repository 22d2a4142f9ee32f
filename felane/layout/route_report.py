# ----------------------------------------------------------------------------
# felane/layout/route_report.py
# Routed block summary and its acceptance
# ----------------------------------------------------------------------------

import argparse
import re
import sys

ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# DRT's up-via table names each via by the layer below it
CUT_ABOVE = {
    "GatPoly":   "Cont",
    "Metal1":    "Via1",
    "Metal2":    "Via2",
    "Metal3":    "Via3",
    "Metal4":    "Via4",
    "Metal5":    "TopVia1",
    "TopMetal1": "TopVia2",
}
CUT_ORDER = tuple(CUT_ABOVE.values())

# the DEF's length against the router's, which it rounds to whole um
LENGTH_TOLERANCE_UM = 1.0
LENGTH_TOLERANCE    = 0.01


class RouteError(Exception):
    pass


# ----------------------------------------------------------------------------
# Router log
# ----------------------------------------------------------------------------


def parse_log(text):
    """Pin access counts and the final wiring of the detailed router."""
    errors = [line for line in text.splitlines()
              if line.startswith("[ERROR") or "DRT-0073" in line]
    if errors:
        raise RouteError("router log: %s" % errors[0].strip())

    access = {}
    for key in ("stdCellPinCnt", "stdCellPinNoAp", "macroNoAp"):
        found = re.findall(r"^#%s\s*=\s*(\S+)\s*$" % key, text, re.M)
        if len(found) != 1:
            raise RouteError("router log: %d lines of #%s, expected 1" % (len(found), key))
        if not found[0].isdigit():
            raise RouteError("router log: #%s is %r" % (key, found[0]))
        access[key] = int(found[0])

    marker = "[INFO DRT-0198] Complete detail routing."
    if text.count(marker) != 1:
        raise RouteError("router log: %d lines '%s', expected 1" % (text.count(marker), marker))
    final = text.split(marker, 1)[1]

    total = re.search(r"^Total wire length = (\d+) um\.$", final, re.M)
    vias = re.search(r"^Total number of vias = (\d+)\.$", final, re.M)
    if not total or not vias:
        raise RouteError("router log: no wire length or via count after detailed routing")
    length = {}
    for layer, value in re.findall(r"^Total wire length on LAYER (\S+) = (\d+) um\.$", final, re.M):
        length[layer] = int(value)
    if set(length) != set(ROUTING_LAYERS):
        raise RouteError("router log: wire length on layers %s, expected %s"
                         % (sorted(length), sorted(ROUTING_LAYERS)))

    table = re.search(r"Up-via summary \(total (\d+)\):\n\n-+\n(.*?)\n-+\n\s*(\d+)\n", final, re.S)
    if not table:
        raise RouteError("router log: no up-via summary after detailed routing")
    cuts = {}
    for line in table.group(2).splitlines():
        match = re.fullmatch(r"\s*(\S+)\s+(\d+)\s*", line)
        if not match or match.group(1) not in CUT_ABOVE:
            raise RouteError("router log: up-via line %r" % line)
        cuts[CUT_ABOVE[match.group(1)]] = int(match.group(2))
    via_count = int(vias.group(1))
    if sum(cuts.values()) != via_count or int(table.group(1)) != via_count:
        raise RouteError("router log: up-via summary adds to %d, total is %d"
                         % (sum(cuts.values()), via_count))
    return {"access": access, "length_um": int(total.group(1)), "layer_um": length,
            "vias": via_count, "cuts": cuts}


def parse_drc(text):
    """Violations of the detailed router's own report."""
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise RouteError("violation report: unread text %r" % text.strip().splitlines()[0])
    return count


# ----------------------------------------------------------------------------
# DEF wiring, the second count
# ----------------------------------------------------------------------------


def def_wiring(text):
    """Wire length in um per layer and vias per cut layer of the regular nets."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    nets = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", text, re.M | re.S)
    if not units or not nets:
        raise RouteError("DEF: no UNITS or NETS section")
    dbu = int(units.group(1))
    length = {layer: 0 for layer in ROUTING_LAYERS}
    cuts = {cut: 0 for cut in CUT_ORDER}

    for statement in nets.group(1).split(";"):
        for element in re.split(r"\+ ROUTED|\bNEW\b", statement)[1:]:
            element = element.split("+ ")[0]
            tokens = re.findall(r"\(\s*[^)]*\)|\S+", element)
            layer = tokens[0]
            if layer not in ROUTING_LAYERS:
                raise RouteError("DEF: wiring on layer %r" % layer)
            last = None
            for token in tokens[1:]:
                if token.startswith("("):
                    fields = token.strip("() ").split()
                    if (len(fields) not in (2, 3)
                            or not all(re.fullmatch(r"-?\d+|\*", field) for field in fields[:2])
                            or (last is None and "*" in fields[:2])):
                        raise RouteError("DEF: point %r" % token)
                    x = last[0] if fields[0] == "*" else int(fields[0])
                    y = last[1] if fields[1] == "*" else int(fields[1])
                    if last is not None:
                        length[layer] += abs(x - last[0]) + abs(y - last[1])
                    last = (x, y)
                elif token == "RECT":
                    break
                else:
                    match = re.match(r"(Via\d|TopVia\d|Cont)", token)
                    if not match:
                        raise RouteError("DEF: via %r has no cut layer in its name" % token)
                    cuts[match.group(1)] += 1
    return {layer: value / dbu for layer, value in length.items()}, cuts


def compare(log, wiring):
    layer_um, cuts = wiring
    total = sum(layer_um.values())
    if abs(total - log["length_um"]) > max(LENGTH_TOLERANCE_UM, LENGTH_TOLERANCE * total):
        raise RouteError("wire length: router %d um, DEF %.1f um" % (log["length_um"], total))
    for layer in ROUTING_LAYERS:
        if abs(layer_um[layer] - log["layer_um"][layer]) > max(LENGTH_TOLERANCE_UM,
                                                                LENGTH_TOLERANCE * layer_um[layer]):
            raise RouteError("wire length on %s: router %d um, DEF %.1f um"
                             % (layer, log["layer_um"][layer], layer_um[layer]))
    for cut in CUT_ORDER:
        if cuts.get(cut, 0) != log["cuts"].get(cut, 0):
            raise RouteError("%s vias: router %d, DEF %d" % (cut, log["cuts"].get(cut, 0), cuts.get(cut, 0)))


# ----------------------------------------------------------------------------
# Pin table
# ----------------------------------------------------------------------------


def parse_pins(text, cells):
    """Every signal and bias pin on a net with another terminal; every row cell placed."""
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 6 or not fields[4].isdigit() or not fields[5].isdigit():
            raise RouteError("pin table: line %r" % line)
        instance, cell, pin, net, pins, ports = fields
        if net == "-":
            raise RouteError("pin table: %s/%s (%s) is on no net" % (instance, pin, cell))
        if int(pins) + int(ports) < 2:
            raise RouteError("pin table: %s/%s (%s) is alone on net %s" % (instance, pin, cell, net))
        rows.append((instance, cell, pin, net))
    if not rows:
        raise RouteError("pin table: no pins")
    placed = {}
    for instance, cell, _, _ in rows:
        placed.setdefault(cell, set()).add(instance)
    missing = [cell for cell in cells if cell not in placed]
    if missing:
        raise RouteError("pin table: no instance of %s" % ", ".join(missing))
    return rows, {cell: len(instances) for cell, instances in placed.items()}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def report(log_text, drc_text, def_text, pin_text, cells):
    log = parse_log(log_text)
    violations = parse_drc(drc_text)
    rows, placed = parse_pins(pin_text, cells)
    if log["access"]["stdCellPinNoAp"] or log["access"]["macroNoAp"]:
        raise RouteError("%d cell pins have no access point"
                         % (log["access"]["stdCellPinNoAp"] + log["access"]["macroNoAp"]))
    if violations:
        raise RouteError("%d violations in the detailed router's report" % violations)
    compare(log, def_wiring(def_text))

    used = [layer for layer in ROUTING_LAYERS if log["layer_um"][layer]]
    lines = [
        "# Routed block, written by felane/layout/route_report.py",
        "instances       %d (%s)" % (sum(placed.values()),
                                     ", ".join("%s %d" % item for item in sorted(placed.items()))),
        "signal pins     %d, each on a net with another terminal" % len(rows),
        "access points   %d cell pins, %d without"
        % (log["access"]["stdCellPinCnt"], log["access"]["stdCellPinNoAp"]),
        "violations      %d" % violations,
        "wire length     %d um (%s)" % (log["length_um"],
                                        ", ".join("%s %d" % (layer, log["layer_um"][layer]) for layer in used)),
        "vias            %d (%s)" % (log["vias"],
                                     ", ".join("%s %d" % (cut, log["cuts"][cut])
                                               for cut in CUT_ORDER if log["cuts"].get(cut))),
    ]
    return "\n".join(lines) + "\n"


def read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RouteError("no %s: %s" % (what, error))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise and accept the routed block")
    parser.add_argument("--log", required=True, help="OpenROAD log")
    parser.add_argument("--drc", required=True, help="detailed router violation report")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF")
    parser.add_argument("--pins", required=True, help="pin table of the routed block")
    parser.add_argument("--cells", nargs="+", required=True, help="row cells the block must use")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = report(read(arguments.log, "router log"), read(arguments.drc, "violation report"),
                      read(arguments.def_path, "routed DEF"), read(arguments.pins, "pin table"),
                      arguments.cells)
    except RouteError as error:
        print("ERROR %s" % error)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
