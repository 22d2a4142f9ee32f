# ----------------------------------------------------------------------------
# felane/layout/sizes.py
# Schematic device sizes and terminal nets against the stick
# ----------------------------------------------------------------------------
#
# Standard library only, so the check runs in either venv.

import re

# Kit subcircuit of each PCell, and the sizes both views must give
MODELS = {
    "npn13G2": ("npn13G2", ("Nx", "le", "we")),
    "nmos":    ("sg13_lv_nmos", ("w", "l", "ng")),
    "rppd":    ("rppd", ("w", "l")),
    "rhigh":   ("rhigh", ("w", "l")),
    "rsil":    ("rsil", ("w", "l")),
    "cmim":    ("cap_cmim", ("w", "l")),
}

# Terminal order of each kit subcircuit in the netlist
NODE_ORDER = {
    "npn13G2":      ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "rppd":         ("p", "n", "b"),
    "rhigh":        ("p", "n", "b"),
    "rsil":         ("p", "n", "b"),
    "cap_cmim":     ("p", "n"),
}

# Drawn but not in the schematic: LVS takes a substrate tie as a wire.
NO_INSTANCE = ("ptap1",)

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)$")
LENGTHS = ("w", "l", "le", "we")


class SizeError(Exception):
    pass


def value(text, key):
    """A SPICE or PCell value in SI units; lengths must carry a unit."""
    text = str(text).strip("'\"")
    match = VALUE.match(text)
    if not match:
        raise SizeError("%s=%s is not a number" % (key, text))
    number, prefix = match.groups()
    if key in LENGTHS and not prefix and "e" not in number.lower():
        raise SizeError("%s=%s has no unit, so ngspice would read metres" % (key, text))
    return float(number) * SCALE.get(prefix, 1.0)


def statements(text):
    """SPICE lines with continuations joined and comments dropped, as words."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def instances(text, cell, with_nodes=False):
    """Device lines of one subcircuit: {name: (model, {param: text})}."""
    found = {}
    inside = False
    for words in statements(text):
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("x"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            if with_nodes:
                found[words[0][1:].lower()] = (nodes[-1], params, nodes[:-1])
            else:
                found[words[0][1:].lower()] = (nodes[-1], params)
    if not found:
        raise SizeError("no instance of subcircuit %s" % cell)
    return found


def compare(stick_data, netlist_text):
    """Every mismatch between a stick's devices and the schematic, as text."""
    cell = stick_data["cell"]
    problems = []
    schematic = instances(netlist_text, cell)
    drawn = {}
    for device in stick_data.get("device", []):
        if device["pcell"] in NO_INSTANCE:
            continue
        drawn[device["name"].lower()] = device
    for name in sorted(set(schematic) - set(drawn)):
        problems.append("%s: %s is in the schematic but not in the stick" % (cell, name))
    for name in sorted(set(drawn) - set(schematic)):
        problems.append("%s: %s is in the stick but not in the schematic" % (cell, name))
    for name in sorted(set(drawn) & set(schematic)):
        device = drawn[name]
        model, keys = MODELS[device["pcell"]]
        netlist_model, params = schematic[name]
        if netlist_model != model:
            problems.append("%s: %s is %s in the schematic, %s in the stick"
                            % (cell, name, netlist_model, model))
            continue
        for key in keys:
            try:
                want = value(device["params"][key], key)
                have = value(params.get(key, "1" if key in ("Nx", "ng") else ""), key)
            except SizeError as error:
                problems.append("%s: %s: %s" % (cell, name, error))
                continue
            if abs(want - have) > 1e-9 * max(abs(want), 1e-12):
                problems.append("%s: %s %s is %s in the schematic, %s in the stick"
                                % (cell, name, key, params.get(key).strip("'\""), device["params"][key]))
    return problems


def devices(netlist_text, cell):
    """Devices of one subcircuit by name: (name, model, params, [(terminal, node)])."""
    found = []
    for name, (model, params, nodes) in sorted(instances(netlist_text, cell, with_nodes=True).items()):
        order = NODE_ORDER.get(model)
        if order is None:
            raise SizeError("%s: %s is a %s, whose terminal order is unknown" % (cell, name, model))
        if len(nodes) != len(order):
            raise SizeError("%s: %s has %d nodes, a %s has %d" % (cell, name, len(nodes), model, len(order)))
        found.append((name, model, params, list(zip(order, nodes))))
    return found


def terminal_nets(netlist_text, cell):
    """Net of every device terminal of one subcircuit: {"qa.c": "Y_N"}."""
    nets = {}
    for name, _, _, terminals in devices(netlist_text, cell):
        for terminal, node in terminals:
            nets["%s.%s" % (name, terminal)] = node
    return nets


def compare_terminals(stick_data, netlist_text):
    """Every stick entry that names a terminal on another net than its own."""
    cell = stick_data["cell"]
    nets = terminal_nets(netlist_text, cell)
    drawn_only = {device["name"] for device in stick_data.get("device", []) if device["pcell"] in NO_INSTANCE}
    problems = []
    for kind in ("wire", "via"):
        for item in stick_data.get(kind, []):
            named = list(item.get("carries", [])) + list(item.get("lands", []))
            if "." in item.get("at", ""):
                named.append(item["at"])
            for terminal in named:
                if terminal.split(".")[0] in drawn_only:
                    continue
                if "." not in terminal:
                    if terminal != item["net"]:
                        problems.append("%s: %s on net %s names port %s"
                                        % (cell, item["entry"], item["net"], terminal))
                    continue
                node = nets.get(terminal.lower())
                if node is None:
                    problems.append("%s: %s names %s, which the schematic lacks" % (cell, item["entry"], terminal))
                elif node != item["net"]:
                    problems.append("%s: %s on net %s names %s, which the schematic puts on %s"
                                    % (cell, item["entry"], item["net"], terminal, node))
    return problems
