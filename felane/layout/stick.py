# ----------------------------------------------------------------------------
# felane/layout/stick.py
# Stick description reader, geometry and track claims
# ----------------------------------------------------------------------------
#
# Runs under both the project venv and KLayout's own Python, so it uses
# the standard library alone. Whatever needs a placed PCell (its extent,
# terminals and metal) is handed in by the converter.

import math
import tomllib

from felane import template
from felane.layout import rules

# ----------------------------------------------------------------------------
# Kit vocabulary
# ----------------------------------------------------------------------------

# Parameters a stick must give for each PCell, so that no size is left
# to a PCell default.
PCELL_PARAMETERS = {
    "npn13G2": ("Nx", "le", "we"),
    "nmos":    ("w", "l", "ng"),
    "rppd":    ("w", "l"),
    "rhigh":   ("w", "l"),
    "rsil":    ("w", "l"),
    "ptap1":   ("w", "l"),
    "cmim":    ("w", "l"),
}

# Terminals of each PCell and how its pin shapes name them: by the label
# inside the pin, or by the order of the pins along x or y in R0. The MIM
# PCell draws no pins, so its plates stand for them.
TERMINALS = {
    "npn13G2": {"c": ("Metal1", "label", "C"), "b": ("Metal1", "label", "B"),
                "e": ("Metal2", "label", "E")},
    "nmos":    {"s": ("Metal1", "x", 0), "d": ("Metal1", "x", 1), "g": ("GatPoly", "x", 0)},
    "rppd":    {"p": ("Metal1", "y", 0), "n": ("Metal1", "y", 1)},
    "rhigh":   {"p": ("Metal1", "y", 0), "n": ("Metal1", "y", 1)},
    "rsil":    {"p": ("Metal1", "y", 0), "n": ("Metal1", "y", 1)},
    "ptap1":   {"sub": ("Metal1", "x", 0)},
    "cmim":    {"p": ("TopMetal1", "plate", 0), "n": ("Metal5", "plate", 0)},
}

# GDS layer and datatype of each drawn layer the sticks may name.
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
BOUNDARY      = (189, 0)       # prBoundary
PIN_DATATYPE  = 2
TEXT_DATATYPE = 25
LABEL_LAYER   = (63, 0)        # TEXT, where the PCells write C, B and E

# Routing stack, bottom up, with the cut between each pair.
STACK = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = {
    ("GatPoly", "Metal1"):   "Cont",
    ("Activ", "Metal1"):     "Cont",
    ("Metal1", "Metal2"):    "Via1",
    ("Metal2", "Metal3"):    "Via2",
    ("Metal3", "Metal4"):    "Via3",
    ("Metal4", "Metal5"):    "Via4",
    ("Metal5", "TopMetal1"): "TopVia1",
}
RECT_LAYERS = ("Metal1", "GatPoly")
ORIENTATIONS = ("R0", "R90", "R180", "R270", "MX", "MY")
TOP_KEYS = ("cell", "kit", "sites", "site_rows", "ports", "outputs", "bias_rail", "extra_layers", "rows",
            "device", "rect", "wire", "via", "pin")


class StickError(Exception):
    """A stick description that can't be drawn, with its file and entry."""

    def __init__(self, path, entry, message):
        self.path = path
        self.entry = entry
        super().__init__("%s: %s: %s" % (path, entry, message))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------


def load(path):
    """Read, expand and check one stick description; returns a plain dict."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise StickError(path, "file", "no such stick description")
    except tomllib.TOMLDecodeError as error:
        raise StickError(path, "file", "not valid TOML (%s)" % error)
    data["_path"] = path
    check(data)
    return data


def check(data):
    """Structural checks that need no PCell; expands repeated entries."""
    path = data.get("_path", "<stick>")

    for key in ("cell", "kit", "sites", "ports"):
        if key not in data:
            raise StickError(path, "cell", "missing key '%s'" % key)
    if data["kit"] != template.KIT:
        raise StickError(path, "kit", "kit '%s' is not %s" % (data["kit"], template.KIT))
    if not isinstance(data["sites"], int) or data["sites"] <= 0:
        raise StickError(path, "sites", "sites must be a positive whole number")
    for key in data:
        if key not in TOP_KEYS and key != "_path":
            raise StickError(path, key, "unknown key; entries are %s" % ", ".join(TOP_KEYS))
    rows = data.get("site_rows", 1)
    if not isinstance(rows, int) or isinstance(rows, bool) or not 1 <= rows <= template.CELL_ROWS_MAX:
        raise StickError(path, "site_rows", "site_rows must be a whole number from 1 to %d, not %r"
                         % (template.CELL_ROWS_MAX, rows))
    height = cell_height(data)
    for name, y in data.get("rows", {}).items():
        check_grid(path, "row %s" % name, y)
        if not 0 <= y <= height:
            raise StickError(path, "row %s" % name, "origin y = %.3f um lies outside the cell (0 to %.3f um)"
                             % (y, height))
    for port in data.get("outputs", []):
        if port not in data["ports"]:
            raise StickError(path, "outputs", "output %s is not a port" % port)
    if not isinstance(data.get("bias_rail", True), bool):
        raise StickError(path, "bias_rail", "bias_rail must be true or false")

    data["device"] = expand_devices(path, data)
    data["rect"] = expand_rects(path, data)
    names = {device["name"] for device in data["device"]}
    shapes = {rect["name"] for rect in data["rect"] if rect.get("name")}

    data["wire"] = expand_repeats(path, "wire", data.get("wire", []), "track")
    data["via"] = expand_repeats(path, "via", data.get("via", []), "column")
    for wire in data["wire"]:
        check_wire(path, wire, data)
        check_terminals(path, wire["entry"], wire.get("carries", []), data, "carries")
        check_terminals(path, wire["entry"], wire.get("lands", []), data, "lands")

    for via in data["via"]:
        check_via(path, via, data, names, shapes)
        check_terminals(path, via["entry"], via.get("carries", []), data, "carries")

    for index, pin in enumerate(data.get("pin", [])):
        pin["entry"] = "pin %s" % pin.get("net", "#%d" % (index + 1))
        check_pin(path, pin["entry"], pin, data)

    width = cell_width(data)
    for kind in ("rect", "wire", "pin"):
        for item in data.get(kind, []):
            check_inside(path, item["entry"], item_box(item), width, height)


def expand_devices(path, data):
    """Device entries with repeats written out, each with its own x."""
    rows = data.get("rows", {})
    devices = []
    seen = set()
    for index, device in enumerate(data.get("device", [])):
        names = device.get("names")
        label = device.get("name", names[0] if isinstance(names, list) and names else "#%d" % (index + 1))
        entry = "device %s" % label
        for key in ("pcell", "params", "row", "x"):
            if key not in device:
                raise StickError(path, entry, "missing key '%s'" % key)
        names = repeat_names(path, entry, device)
        step = repeat_step(path, entry, device, len(names))
        check_grid(path, entry, device["x"])
        required = PCELL_PARAMETERS.get(device["pcell"])
        if required is None:
            raise StickError(path, entry, "unknown PCell '%s'" % device["pcell"])
        for parameter in required:
            if parameter not in device["params"]:
                raise StickError(path, entry,
                                 "PCell %s needs parameter '%s'" % (device["pcell"], parameter))
        if device["row"] not in rows:
            raise StickError(path, entry, "row '%s' is not in [rows]" % device["row"])
        if device.get("orient", "R0") not in ORIENTATIONS:
            raise StickError(path, entry, "orientation '%s' unknown" % device["orient"])
        for number, name in enumerate(names):
            if name in seen:
                raise StickError(path, "device %s" % name, "name used twice")
            seen.add(name)
            devices.append({
                "name": name, "pcell": device["pcell"], "params": dict(device["params"]),
                "row": device["row"], "orient": device.get("orient", "R0"),
                "x": round(device["x"] + number * step, 4), "entry": "device %s" % name,
            })

    # a stick lists each row's devices left to right
    last = {}
    for device in devices:
        row = device["row"]
        if row in last and device["x"] < last[row][1]:
            raise StickError(path, device["entry"], "row %s lists it after %s, which lies to its right"
                             % (row, last[row][0]))
        last[row] = (device["name"], device["x"])
    return devices


def expand_rects(path, data):
    """Metal1 and GatPoly rectangles with repeats written out."""
    rects = []
    for index, rect in enumerate(data.get("rect", [])):
        entry = "rect %d (%s)" % (index + 1, rect.get("net", ",".join(map(str, rect.get("nets", ["?"])))))
        if rect.get("layer") not in RECT_LAYERS:
            raise StickError(path, entry, "layer '%s' can't take a rectangle; only %s do, and wiring above "
                             "them goes on tracks" % (rect.get("layer"), " and ".join(RECT_LAYERS)))
        if "box" not in rect or len(rect["box"]) != 4:
            raise StickError(path, entry, "box needs x0, y0, x1, y1")
        for value in rect["box"]:
            check_grid(path, entry, value)
        nets = repeat_nets(path, entry, rect)
        name = rect.get("name")
        if name is not None and (len(nets) > 1 or "." in str(name)):
            raise StickError(path, entry, "a name belongs to one rect and can't hold a dot, which marks a terminal")
        step = repeat_step(path, entry, rect, len(nets))
        x0, y0, x1, y1 = rect["box"]
        for number, net in enumerate(nets):
            shift = number * step
            rects.append({
                "net": net, "layer": rect["layer"], "name": name,
                "box": (round(min(x0, x1) + shift, 4), min(y0, y1), round(max(x0, x1) + shift, 4), max(y0, y1)),
                "entry": entry if len(nets) == 1 else "%s, copy %d" % (entry, number + 1),
            })
    return rects


def repeat_nets(path, entry, item):
    """Net of every copy, from nets or from net with count."""
    if "nets" in item:
        if "net" in item or "count" in item:
            raise StickError(path, entry, "give nets, or net with count, not both")
        nets = item["nets"]
        if not isinstance(nets, list) or not nets:
            raise StickError(path, entry, "nets must list at least one net")
        return list(nets)
    count = item.get("count", 1)
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise StickError(path, entry, "count must be a positive whole number")
    if "net" not in item:
        raise StickError(path, entry, "missing key 'net'")
    return [item["net"]] * count


def expand_repeats(path, kind, items, position):
    """Wires or vias with repeats written out, each copy moved by step tracks.

    A repeated entry gives nets (or net with count) and step. Its at,
    carries and lands may hold one value for every copy, or a list with
    one value a copy.
    """
    copies = []
    for index, item in enumerate(items):
        entry = "%s %d (%s)" % (kind, index + 1, item.get("net", ",".join(map(str, item.get("nets", ["?"])))))
        nets = repeat_nets(path, entry, item)
        count = len(nets)
        step = repeat_count(path, entry, item, count, "tracks")
        if count > 1 and position not in item:
            raise StickError(path, entry, "a repeated entry needs %s, which step moves" % position)
        for number, net in enumerate(nets):
            copy = {key: value for key, value in item.items() if key not in ("nets", "count", "step")}
            copy["net"] = net
            copy["entry"] = entry if count == 1 else "%s %d (%s), copy %d" % (kind, index + 1, net, number + 1)
            if position in item and count > 1:
                copy[position] = item[position] + number * step
            for key in ("at", "carries", "lands"):
                if key in item:
                    copy[key] = per_copy(path, entry, key, item[key], count, number)
            copies.append(copy)
    return copies


def per_copy(path, entry, key, value, count, number):
    """The value of one copy: shared, or taken from a list of one a copy."""
    if key == "at":
        per = isinstance(value, list)
    else:
        per = isinstance(value, list) and bool(value) and all(isinstance(part, list) for part in value)
    if not per:
        return value
    if len(value) != count:
        raise StickError(path, entry, "%s lists %d values for %d copies" % (key, len(value), count))
    return value[number]


def repeat_names(path, entry, device):
    if "names" in device:
        if "name" in device or "count" in device:
            raise StickError(path, entry, "give names, or name with count, not both")
        if not isinstance(device["names"], list) or not device["names"]:
            raise StickError(path, entry, "names must list at least one name")
        return list(device["names"])
    if "name" not in device:
        raise StickError(path, entry, "missing key 'name'")
    count = device.get("count", 1)
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise StickError(path, entry, "count must be a positive whole number")
    if count == 1:
        return [device["name"]]
    return ["%s%d" % (device["name"], number + 1) for number in range(count)]


def repeat_count(path, entry, item, count, unit):
    """Step of a repeated entry as a whole number of sites or tracks."""
    if count == 1:
        return 0
    step = item.get("step")
    if not isinstance(step, int) or isinstance(step, bool) or step <= 0:
        raise StickError(path, entry, "a repeated entry needs step, a positive whole number of %s" % unit)
    return step


def repeat_step(path, entry, item, count):
    """Step of a repeated device or rect in um, from whole sites."""
    return repeat_count(path, entry, item, count, "sites") * template.SITE_WIDTH


def check_grid(path, entry, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise StickError(path, entry, "%r is not a number" % (value,))
    steps = value / template.MANUFACTURING_GRID
    if abs(steps - round(steps)) > 1e-6:
        raise StickError(path, entry, "%s um is off the %.3f um manufacturing grid"
                         % (value, template.MANUFACTURING_GRID))


def check_layer_allowed(path, entry, layer, data):
    allowed = set(data.get("extra_layers", [])) | set(template.CELL_METALS)
    allowed |= {"GatPoly", "Activ", "Cont", "Via1", "Via2"}
    if layer not in allowed:
        raise StickError(path, entry, "layer %s is kept free of cells" % layer)


def check_wire(path, wire, data):
    entry = wire["entry"]
    for key in ("net", "layer", "track", "span"):
        if key not in wire:
            raise StickError(path, entry, "missing key '%s'" % key)
    if wire["layer"] not in template.TRACK_LAYERS:
        raise StickError(path, entry, "layer %s has no tracks; wires go on %s"
                         % (wire["layer"], ", ".join(template.TRACK_LAYERS)))
    check_layer_allowed(path, entry, wire["layer"], data)
    if not isinstance(wire["track"], int) or wire["track"] < 0:
        raise StickError(path, entry, "track must be a whole track index")
    tracks = wire.setdefault("tracks", 1)
    if not isinstance(tracks, int) or tracks < 1:
        raise StickError(path, entry, "tracks must be a positive whole number")
    if len(wire["span"]) != 2 or wire["span"][0] >= wire["span"][1]:
        raise StickError(path, entry, "span must be [low, high]")
    for value in wire["span"]:
        check_grid(path, entry, value)
    if wire["layer"] in ("Metal2", "Metal3"):
        for track in range(wire["track"], wire["track"] + tracks):
            reserved = reserved_track(wire["layer"], track, data)
            if reserved and reserved != wire["net"]:
                raise StickError(path, entry, "%s track %d is the template's %s track"
                                 % (wire["layer"], track, reserved))


def check_via(path, via, data, devices, shapes):
    entry = via["entry"]
    layers = via.get("layers", [])
    if len(layers) != 2 or layers[0] not in STACK + ("Activ",) or layers[1] not in STACK \
            or STACK.index(layers[1]) <= (STACK.index(layers[0]) if layers[0] in STACK else 0):
        raise StickError(path, entry, "layers must name two routing layers, bottom first")
    if "net" not in via:
        raise StickError(path, entry, "missing key 'net'")
    for layer in via_layers(layers):
        check_layer_allowed(path, entry, layer, data)
    if "at" in via and not isinstance(via["at"], str):
        raise StickError(path, entry, "at names a device terminal (dev.term) or a named rect")
    if "at" not in via and ("column" not in via or "row" not in via):
        raise StickError(path, entry, "a via sits at a track crossing (column and row) or at a terminal (at)")
    if "at" in via and "." not in via["at"] and via["at"] not in shapes:
        raise StickError(path, entry, "no terminal or named rect '%s'" % via["at"])
    if "at" in via and "." in via["at"]:
        check_terminals(path, entry, [via["at"]], data, "at")
    rails = rail_rows(data)
    for key in ("column", "row"):
        value = via.get(key)
        if value is None or (key == "row" and isinstance(value, str) and value in rails):
            continue
        if not isinstance(value, (int, float)) or isinstance(value, bool) or abs(value * 2 - round(value * 2)) > 1e-9:
            names = " or a rail name (%s)" % ", ".join(rails)
            raise StickError(path, entry, "%s must be a track index, halves allowed%s"
                             % (key, names if key == "row" else ""))
    cuts = via.setdefault("cuts", [1, 1])
    if len(cuts) != 2 or not all(isinstance(count, int) and count >= 1 for count in cuts):
        raise StickError(path, entry, "cuts must be [columns, rows]")
    for layer, direction in via.get("enclose", {}).items():
        if layer not in via_layers(layers) or layer not in rules.THIN_ENCLOSURE:
            raise StickError(path, entry, "enclose names %s, which is not a metal of this stack" % layer)
        if direction not in ("x", "y"):
            raise StickError(path, entry, "enclose %s must be x or y" % layer)


def check_terminals(path, entry, terminals, data, key):
    devices = {device["name"]: device for device in data["device"]}
    if not isinstance(terminals, list):
        raise StickError(path, entry, "%s must be a list of terminals" % key)
    for terminal in terminals:
        name, dot, pin = str(terminal).partition(".")
        # a port in carries stands for the current leaving the cell there
        if key == "carries" and not dot and name in data["ports"]:
            continue
        if name not in devices:
            raise StickError(path, entry, "%s names %s, but there is no device %s" % (key, terminal, name))
        known = TERMINALS[devices[name]["pcell"]]
        if pin not in known:
            raise StickError(path, entry, "%s names %s, but %s has terminals %s"
                             % (key, terminal, devices[name]["pcell"], ", ".join(sorted(known))))


def check_pin(path, entry, pin, data):
    for key in ("net", "layer", "track", "span"):
        if key not in pin:
            raise StickError(path, entry, "missing key '%s'" % key)
    net = pin["net"]
    if net not in data["ports"]:
        raise StickError(path, entry, "net %s is not a port" % net)
    if net in template.DATA_TRACKS:
        allowed = (template.DATA_LAYER, [template.DATA_TRACKS[net]])
    elif net in template.CLOCK_TRACKS:
        allowed = (template.BIAS_LAYER, [template.row_track(template.CLOCK_TRACKS[net], row)
                                         for row in range(site_rows(data))])
    else:
        raise StickError(path, entry, "net %s has no pin track in the template" % net)
    if pin["layer"] != allowed[0]:
        raise StickError(path, entry, "pin layer %s, template says %s" % (pin["layer"], allowed[0]))
    if pin["track"] not in allowed[1]:
        raise StickError(path, entry, "track %s is not allowed for %s (allowed %s)"
                         % (pin["track"], net, allowed[1]))
    if len(pin["span"]) != 2 or pin["span"][0] >= pin["span"][1]:
        raise StickError(path, entry, "span must be [low, high]")
    for value in pin["span"]:
        check_grid(path, entry, value)
    pin["tracks"] = 1
    # clock pins stop short of both edges, so abutted cells on other clocks never join
    if net in template.CLOCK_TRACKS:
        inset = template.CLOCK_EDGE_INSET_TRACKS * template.TRACK_PITCH[template.DATA_LAYER]
        if pin["span"][0] < inset - 1e-6 or pin["span"][1] > cell_width(data) - inset + 1e-6:
            raise StickError(path, entry, "clock pin must stop %.2f um inside each cell edge" % inset)


def check_inside(path, entry, box, width, height):
    x0, y0, x1, y1 = box
    tolerance = 1e-6
    if x0 < -tolerance or y0 < -tolerance or x1 > width + tolerance or y1 > height + tolerance:
        raise StickError(path, entry,
                         "extent (%.3f, %.3f; %.3f, %.3f) lies outside the cell (0, 0; %.3f, %.3f)"
                         % (x0, y0, x1, y1, width, height))


# ----------------------------------------------------------------------------
# Template tracks
# ----------------------------------------------------------------------------


def reserved_tracks(data):
    """Metal3 tracks the template keeps, as {track: net}, in every row."""
    row_tracks = dict(template.RAIL_GAP_TRACKS)
    if data.get("bias_rail", True):
        row_tracks[template.BIAS_TRACK] = template.BIAS_NET
        for track in template.BIAS_GUARD_TRACKS + template.CLOCK_GUARD_TRACKS:
            row_tracks[track] = template.RAIL_NET_BOTTOM
        for net, track in template.CLOCK_TRACKS.items():
            row_tracks[track] = net
    tracks = {}
    for row in range(site_rows(data)):
        for track, net in row_tracks.items():
            tracks[template.row_track(track, row)] = net
    return tracks


def reserved_track(layer, track, data):
    if layer != template.BIAS_LAYER:
        return None
    return reserved_tracks(data).get(track)


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------


def cell_width(data):
    return round(data["sites"] * template.SITE_WIDTH, 4)


def site_rows(data):
    return data.get("site_rows", 1)


def cell_height(data):
    return template.cell_height(site_rows(data))


def rails(data):
    """Supply rails as (net, y0, y1): the part of each that lies inside the cell."""
    height = cell_height(data)
    half = template.rail_inner_width()
    pieces = []
    for edge, net in enumerate(template.edge_nets(site_rows(data))):
        y = template.cell_height(edge)
        pieces.append((net, max(0.0, y - half), min(height, y + half)))
    return pieces


def rail_rows(data):
    """Via row names of the rails and the centre line of each inside the cell.

    The upper VEE rail of a two-row cell is VEE_TOP.
    """
    names = {}
    for net, y0, y1 in rails(data):
        name = net if net not in names else net + "_TOP"
        names[name] = round((y0 + y1) / 2, 4)
    return names


def via_layers(layers):
    """Every layer a via stack touches, bottom up."""
    bottom, top = layers
    if bottom == "Activ":
        return ["Activ"] + list(STACK[STACK.index("Metal1"):STACK.index(top) + 1])
    return list(STACK[STACK.index(bottom):STACK.index(top) + 1])


def wire_box(wire):
    layer = wire["layer"]
    centre = template.wire_centre(layer, wire["track"], wire.get("tracks", 1))
    half = template.wire_width(layer, wire.get("tracks", 1)) / 2
    low, high = wire["span"]
    if template.LAYER_DIRECTION[layer] == "vertical":
        return (round(centre - half, 4), low, round(centre + half, 4), high)
    return (low, round(centre - half, 4), high, round(centre + half, 4))


def item_box(item):
    if "box" in item:
        return item["box"]
    return wire_box(item)


pin_box = wire_box


def crossing_layer(layers, direction):
    """Layer whose tracks place a via along one direction: the one nearest the top."""
    for layer in reversed(via_layers(layers)):
        if template.LAYER_DIRECTION.get(layer) == direction:
            return layer
    return None


def via_centre(via, terminals, data):
    """Centre of a via stack from its tracks, its terminal, or both."""
    path = data.get("_path", "<stick>")
    x = y = None
    if "at" in via:
        if via["at"] not in terminals:
            raise StickError(path, via["entry"], "terminal %s was not found on the placed PCell" % via["at"])
        x0, y0, x1, y1 = terminals[via["at"]]
        x, y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
    if "column" in via:
        layer = crossing_layer(via["layers"], "vertical")
        if layer is None:
            raise StickError(path, via["entry"], "no vertical layer in the stack to take column from")
        x = template.track_position(layer, via["column"])
    if "row" in via:
        if isinstance(via["row"], str):
            y = rail_rows(data)[via["row"]]
        else:
            layer = crossing_layer(via["layers"], "horizontal")
            if layer is None:
                raise StickError(path, via["entry"], "no horizontal layer in the stack to take row from")
            y = template.track_position(layer, via["row"])
    return round(x, 4), round(y, 4)


def via_shapes(via, centre):
    """Rectangles of a via stack: list of (layer, (x0, y0, x1, y1))."""
    x, y = centre
    columns, rows = via.get("cuts", [1, 1])
    layers = via_layers(via["layers"])
    along = via.get("enclose", {})
    shapes = []
    pads = {}
    for lower, upper in zip(layers, layers[1:]):
        cut = CUTS[(lower, upper)]
        rule = rules.CUT_RULES[cut]
        span_x = rule["size"] + (columns - 1) * rule["pitch"]
        span_y = rule["size"] + (rows - 1) * rule["pitch"]
        half = rule["size"] / 2
        for column in range(columns):
            for row in range(rows):
                cx = x - span_x / 2 + half + column * rule["pitch"]
                cy = y - span_y / 2 + half + row * rule["pitch"]
                shapes.append((cut, snap_box((cx - half, cy - half, cx + half, cy + half))))
        for layer, margin in ((lower, rule["below"]), (upper, rule["above"])):
            half_x = span_x / 2 + margin
            half_y = span_y / 2 + margin
            # a pad inside a wire keeps the endcap along the wire only
            thin = rules.THIN_ENCLOSURE.get(layer, margin)
            if along.get(layer) == "x":
                half_y = span_y / 2 + thin
            elif along.get(layer) == "y":
                half_x = span_x / 2 + thin
            previous = pads.get(layer, (0, 0))
            pads[layer] = (max(previous[0], half_x), max(previous[1], half_y))
    for layer, (half_x, half_y) in pads.items():
        area = 4 * half_x * half_y
        least = rules.MIN_AREA.get(layer, 0)
        if area < least and layer not in along:
            grow = (least / area) ** 0.5
            half_x *= grow
            half_y *= grow
        shapes.append((layer, snap_box((x - half_x, y - half_y, x + half_x, y + half_y), outward=True)))
    return shapes


def snap(value, outward=0):
    grid = template.MANUFACTURING_GRID
    steps = value / grid
    if outward > 0:
        steps = -(-steps // 1) if abs(steps - round(steps)) > 1e-6 else round(steps)
    elif outward < 0:
        steps = steps // 1 if abs(steps - round(steps)) > 1e-6 else round(steps)
    else:
        steps = math.floor(steps + 0.5 + 1e-9)
    return round(steps * grid, 4)


def snap_box(box, outward=False):
    x0, y0, x1, y1 = box
    if outward:
        return (snap(x0, -1), snap(y0, -1), snap(x1, 1), snap(y1, 1))
    return (snap(x0), snap(y0), snap(x1), snap(y1))


# ----------------------------------------------------------------------------
# Template shapes every row cell carries
# ----------------------------------------------------------------------------


def template_shapes(data):
    """Rails, stitching, bias rail and guards as (layer, box, net, is_pin)."""
    width = cell_width(data)
    height = cell_height(data)
    shapes = []

    # supply rails
    for net, y0, y1 in rails(data):
        for layer in template.RAIL_LAYERS:
            shapes.append((layer, (0.0, y0, width, y1), net, True))
        inner = 0.0 < y0 and y1 < height
        x = template.RAIL_STITCH_START
        while x < width - template.RAIL_STITCH_START / 2:
            stack = {"layers": ["Metal1", "Metal3"]}
            stitch = via_shapes(stack, (x, (y0 + y1) / 2))
            if not (inner and stitch_blocked(data, stitch, net)):
                for layer, box in stitch:
                    shapes.append((layer, box, net, False))
            x = round(x + template.RAIL_STITCH_PITCH, 4)

    if not data.get("bias_rail", True):
        return shapes

    for row in range(site_rows(data)):
        for layer, box, net, is_pin in bias_shapes(width):
            shapes.append((layer, row_box(box, row), net, is_pin))
    return shapes


def bias_shapes(width):
    """Bias rail, its guards and their tie-down in an R0 row."""
    shapes = []
    half = template.rail_inner_width()

    # bias rail between two VEE guards
    wire = template.WIRE_WIDTH[template.BIAS_LAYER]
    for track, net in ((template.BIAS_TRACK, template.BIAS_NET),
                       (template.BIAS_GUARD_TRACKS[0], template.RAIL_NET_BOTTOM),
                       (template.BIAS_GUARD_TRACKS[1], template.RAIL_NET_BOTTOM)):
        y = template.track_position(template.BIAS_LAYER, track)
        shapes.append((template.BIAS_LAYER, (0.0, y - wire / 2, width, y + wire / 2), net, True))

    # guards tied down to the VEE rail at the first stitch
    x = template.RAIL_STITCH_START
    top_guard = template.track_position(template.BIAS_LAYER, max(template.BIAS_GUARD_TRACKS))
    shapes.append(("Metal2", (x - 0.15, half / 2, x + 0.15, top_guard), template.RAIL_NET_BOTTOM, False))
    for track in template.BIAS_GUARD_TRACKS:
        y = template.track_position(template.BIAS_LAYER, track)
        guard_via = {"layers": ["Metal2", "Metal3"], "enclose": {"Metal3": "x"}}
        for layer, box in via_shapes(guard_via, (x, y)):
            shapes.append((layer, box, template.RAIL_NET_BOTTOM, False))
    return shapes


def row_box(box, row):
    """A box of an R0 row moved into one row of the cell, odd rows mirrored."""
    if row == 0:
        return box
    x0, y0, x1, y1 = box
    if row % 2 == 0:
        base = template.cell_height(row)
        return (x0, round(base + y0, 4), x1, round(base + y1, 4))
    top = template.cell_height(row + 1)
    return (x0, round(top - y1, 4), x1, round(top - y0, 4))


def stitch_blocked(data, stitch, net):
    """True where a Metal2 wire or pin of another net crosses a stitch.

    The shared rail of a two-row cell must let signals between its rows
    pass on Metal2, and its stitches sit closer together than a Metal2
    wire and its spacing, so a stitch in the way is left out.
    """
    pads = [box for layer, box in stitch if layer == "Metal2"]
    for item in data.get("wire", []) + data.get("pin", []):
        if item["layer"] != "Metal2" or item["net"] == net:
            continue
        for pad in pads:
            gap, needed = clearance("Metal2", pad, item_box(item))
            if gap < needed - 1e-6:
                return True
    return False


def template_claims(data):
    """Reserved Metal3 tracks across the cell, as (layer, box, net, owner)."""
    width = cell_width(data)
    claims = []
    for track, net in sorted(reserved_tracks(data).items()):
        y = template.track_position(template.BIAS_LAYER, track)
        half = template.WIRE_WIDTH[template.BIAS_LAYER] / 2
        claims.append((template.BIAS_LAYER, (0.0, y - half, width, y + half), net,
                       "template track %d" % track))
    for layer, box, net, _ in template_shapes(data):
        if layer in template.TRACK_LAYERS:
            claims.append((layer, box, net, "template"))
    return claims


# ----------------------------------------------------------------------------
# Claims: a stretch of metal belongs to one net
# ----------------------------------------------------------------------------


class Claims:
    """Metal on the tracked layers, each shape with its net and owner."""

    def __init__(self, path):
        self.path = path
        self.shapes = []

    def add(self, layer, box, net, owner, device=None):
        if layer not in template.TRACK_LAYERS:
            return
        for other_layer, other_box, other_net, other_owner, other_device in self.shapes:
            if other_layer != layer or other_net == net:
                continue
            # the kit's own PCell metal is the kit's to space
            if device is not None and device == other_device:
                continue
            gap, needed = clearance(layer, box, other_box)
            if gap < needed - 1e-6:
                if gap <= 0:
                    how = "overlaps"
                else:
                    how = "comes %.3f um from" % gap
                raise StickError(self.path, owner, "net %s on %s %s net %s of %s (needs %.2f um)"
                                 % (net, layer, how, other_net, other_owner, needed))
        self.shapes.append((layer, box, net, owner, device))


def clearance(layer, first, second):
    """Gap between two rectangles and the space the kit asks there."""
    dx = max(first[0] - second[2], second[0] - first[2])
    dy = max(first[1] - second[3], second[1] - first[3])
    if dx <= 1e-9 and dy <= 1e-9:
        return 0.0, rules.SPACING[layer]
    if dx > 1e-9 and dy > 1e-9:
        return math.hypot(dx, dy), rules.SPACING[layer]
    gap = max(dx, dy)
    if dx > 1e-9:
        run = min(first[3], second[3]) - max(first[1], second[1])
    else:
        run = min(first[2], second[2]) - max(first[0], second[0])
    wide = max(min(box[2] - box[0], box[3] - box[1]) for box in (first, second))
    if layer in rules.WIDE_SPACING and wide > rules.WIDE_LINE and run > rules.WIDE_RUN:
        return gap, rules.WIDE_SPACING[layer]
    return gap, rules.SPACING[layer]
