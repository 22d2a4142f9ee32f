# ----------------------------------------------------------------------------
# felane/layout/stick.py
# Stick description reader and checker
# ----------------------------------------------------------------------------
#
# Runs under both the project venv and KLayout's own Python, so it uses
# the standard library alone. Geometry that needs a PCell's extent is
# checked by the converter after the PCell is made.

import os
import tomllib

from felane import template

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

# Cut rules: size, pitch in an array, least enclosure by the layer below
# and above (on every side), and least pad area of a landing layer.
CUT_RULES = {
    "Cont":    {"size": 0.16, "pitch": 0.36, "below": 0.07, "above": 0.07},
    "Via1":    {"size": 0.19, "pitch": 0.48, "below": 0.05, "above": 0.05},
    "Via2":    {"size": 0.19, "pitch": 0.48, "below": 0.05, "above": 0.05},
    "Via3":    {"size": 0.19, "pitch": 0.48, "below": 0.05, "above": 0.05},
    "Via4":    {"size": 0.19, "pitch": 0.48, "below": 0.05, "above": 0.05},
    "TopVia1": {"size": 0.42, "pitch": 0.84, "below": 0.10, "above": 0.42},
}
THIN_ENCLOSURE = 0.005
MIN_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144,
            "Metal4": 0.144, "Metal5": 0.144, "GatPoly": 0.09}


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
    """Read and check one stick description; returns a plain dict."""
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
    """Structural checks that need no PCell."""
    path = data.get("_path", "<stick>")

    for key in ("cell", "kit", "sites", "ports"):
        if key not in data:
            raise StickError(path, "cell", "missing key '%s'" % key)
    if data["kit"] != template.KIT:
        raise StickError(path, "kit", "kit '%s' is not %s" % (data["kit"], template.KIT))
    if not isinstance(data["sites"], int) or data["sites"] <= 0:
        raise StickError(path, "sites", "sites must be a positive whole number")

    rows = data.get("rows", {})
    names = set()
    for index, device in enumerate(data.get("device", [])):
        entry = "device %s" % device.get("name", "#%d" % (index + 1))
        for key in ("name", "pcell", "params", "row", "x"):
            if key not in device:
                raise StickError(path, entry, "missing key '%s'" % key)
        if device["name"] in names:
            raise StickError(path, entry, "name used twice")
        names.add(device["name"])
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

    # a stick lists each row's devices left to right
    last = {}
    for device in data.get("device", []):
        row = device["row"]
        if row in last and device["x"] < last[row][1]:
            raise StickError(path, "device %s" % device["name"],
                             "row %s lists it after %s, which lies to its right"
                             % (row, last[row][0]))
        last[row] = (device["name"], device["x"])

    for index, strap in enumerate(data.get("strap", [])):
        entry = "strap %d (%s)" % (index + 1, strap.get("net", "?"))
        if strap.get("layer") not in LAYERS:
            raise StickError(path, entry, "layer '%s' unknown" % strap.get("layer"))
        if "rect" in strap:
            if len(strap["rect"]) != 4:
                raise StickError(path, entry, "rect needs x0, y0, x1, y1")
        elif "path" in strap:
            if "width" not in strap or len(strap["path"]) < 2:
                raise StickError(path, entry, "a path needs two points and a width")
        else:
            raise StickError(path, entry, "needs rect or path")
        check_layer_allowed(path, entry, strap["layer"], data)

    for index, via in enumerate(data.get("via", [])):
        entry = "via %d (%s)" % (index + 1, via.get("net", "?"))
        layers = via.get("layers", [])
        if len(layers) != 2 or layers[0] not in STACK + ("Activ",) or layers[1] not in STACK:
            raise StickError(path, entry, "layers must name two routing layers")
        if "at" not in via or len(via["at"]) != 2:
            raise StickError(path, entry, "needs at = [x, y]")
        for layer in via_layers(layers):
            check_layer_allowed(path, entry, layer, data)

    for index, pin in enumerate(data.get("pin", [])):
        entry = "pin %s" % pin.get("net", "#%d" % (index + 1))
        check_pin(path, entry, pin, data)

    width = cell_width(data)
    for kind in ("strap", "via", "pin"):
        for index, item in enumerate(data.get(kind, [])):
            entry = "%s %d (%s)" % (kind, index + 1, item.get("net", "?"))
            box = pin_box(item) if kind == "pin" else item_box(item)
            if box is not None:
                check_inside(path, entry, box, width, template.SITE_HEIGHT)


ORIENTATIONS = ("R0", "R90", "R180", "R270", "MX", "MY")


def check_layer_allowed(path, entry, layer, data):
    allowed = set(data.get("extra_layers", [])) | set(template.CELL_METALS)
    allowed |= {"GatPoly", "Activ", "Cont", "Via1", "Via2"}
    if layer not in allowed:
        raise StickError(path, entry, "layer %s is kept free of cells" % layer)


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
        allowed = (template.BIAS_LAYER, [template.CLOCK_TRACKS[net]])
    else:
        raise StickError(path, entry, "net %s has no pin track in the template" % net)
    if pin["layer"] != allowed[0]:
        raise StickError(path, entry, "pin layer %s, template says %s" % (pin["layer"], allowed[0]))
    if pin["track"] not in allowed[1]:
        raise StickError(path, entry, "track %s is not allowed for %s (allowed %s)"
                         % (pin["track"], net, allowed[1]))
    if len(pin["span"]) != 2 or pin["span"][0] >= pin["span"][1]:
        raise StickError(path, entry, "span must be [low, high]")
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
# Geometry helpers
# ----------------------------------------------------------------------------


def cell_width(data):
    return round(data["sites"] * template.SITE_WIDTH, 4)


def via_layers(layers):
    """Every layer a via stack touches, bottom up."""
    bottom, top = layers
    if bottom == "Activ":
        return ["Activ"] + list(STACK[STACK.index("Metal1"):STACK.index(top) + 1])
    return list(STACK[STACK.index(bottom):STACK.index(top) + 1])


def item_box(item):
    if "rect" in item:
        x0, y0, x1, y1 = item["rect"]
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    if "path" in item:
        half = item["width"] / 2
        xs = [point[0] for point in item["path"]]
        ys = [point[1] for point in item["path"]]
        return (min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)
    return None


def via_shapes(via):
    """Rectangles of a via stack: list of (layer, (x0, y0, x1, y1))."""
    x, y = via["at"]
    columns, rows = via.get("cuts", [1, 1])
    layers = via_layers(via["layers"])
    along = via.get("enclose", {})
    shapes = []
    pads = {}
    for lower, upper in zip(layers, layers[1:]):
        cut = CUTS[(lower, upper)]
        rule = CUT_RULES[cut]
        span_x = rule["size"] + (columns - 1) * rule["pitch"]
        span_y = rule["size"] + (rows - 1) * rule["pitch"]
        for column in range(columns):
            for row in range(rows):
                cx = x - span_x / 2 + rule["size"] / 2 + column * rule["pitch"]
                cy = y - span_y / 2 + rule["size"] / 2 + row * rule["pitch"]
                half = rule["size"] / 2
                shapes.append((cut, snap_box((cx - half, cy - half, cx + half, cy + half))))
        for layer, margin in ((lower, rule["below"]), (upper, rule["above"])):
            half_x = span_x / 2 + margin
            half_y = span_y / 2 + margin
            # a pad inside a wire keeps the long enclosure along the wire only
            if along.get(layer) == "x":
                half_y = span_y / 2 + THIN_ENCLOSURE
            elif along.get(layer) == "y":
                half_x = span_x / 2 + THIN_ENCLOSURE
            previous = pads.get(layer, (0, 0))
            pads[layer] = (max(previous[0], half_x), max(previous[1], half_y))
    for layer, (half_x, half_y) in pads.items():
        area = 4 * half_x * half_y
        least = MIN_AREA.get(layer, 0)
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
        steps = round(steps)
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
    height = template.SITE_HEIGHT
    half = template.rail_inner_width()
    shapes = []

    # supply rails
    for net, (y0, y1) in ((template.RAIL_NET_BOTTOM, (0.0, half)),
                          (template.RAIL_NET_TOP, (height - half, height))):
        for layer in template.RAIL_LAYERS:
            shapes.append((layer, (0.0, y0, width, y1), net, True))
        x = template.RAIL_STITCH_START
        while x < width - template.RAIL_STITCH_START / 2:
            stack = {"layers": ["Metal1", "Metal3"], "at": [x, (y0 + y1) / 2]}
            for layer, box in via_shapes(stack):
                shapes.append((layer, box, net, False))
            x = round(x + template.RAIL_STITCH_PITCH, 4)

    if not data.get("bias_rail", True):
        return shapes

    # bias rail between two VEE guards
    wire = 0.2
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
        guard_via = {"layers": ["Metal2", "Metal3"], "at": [x, y], "enclose": {"Metal3": "x"}}
        for layer, box in via_shapes(guard_via):
            shapes.append((layer, box, template.RAIL_NET_BOTTOM, False))
    return shapes


def pin_box(pin):
    """Metal of a pin on its template track."""
    width = pin.get("width", 0.2)
    centre = template.track_position(pin["layer"], pin["track"])
    low, high = pin["span"]
    if pin["layer"] == template.DATA_LAYER:
        return (centre - width / 2, low, centre + width / 2, high)
    return (low, centre - width / 2, high, centre + width / 2)
