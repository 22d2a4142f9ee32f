# ----------------------------------------------------------------------------
# felane/layout/convert.py
# Stick description to GDS with SG13_dev PCells
# ----------------------------------------------------------------------------
#
# klayout -zz -r felane/layout/convert.py -rd stick_file=STICK.toml -rd out=CELL.gds
# KLAYOUT_PATH must point at the kit's klayout folder for SG13_dev.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from felane import template                                     # noqa: E402
from felane.layout import stick                                 # noqa: E402

DBU = 0.001

TRANSFORMS = {
    "R0": pya.Trans.R0, "R90": pya.Trans.R90, "R180": pya.Trans.R180,
    "R270": pya.Trans.R270, "MX": pya.Trans.M0, "MY": pya.Trans.M90,
}


def to_dbu(value):
    return int(round(value / DBU))


def box(coordinates):
    x0, y0, x1, y1 = coordinates
    return pya.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1))


def microns(klayout_box):
    return (klayout_box.left * DBU, klayout_box.bottom * DBU, klayout_box.right * DBU, klayout_box.top * DBU)


# ----------------------------------------------------------------------------
# Placed PCells
# ----------------------------------------------------------------------------


def place_devices(layout, top, data):
    """Instantiate every device; returns {device: (pcell cell, transform)}."""
    path = data["_path"]
    width = stick.cell_width(data)
    placed = {}
    for device in data["device"]:
        entry = device["entry"]
        params = dict(device["params"])
        pcell = layout.create_cell(device["pcell"], "SG13_dev", params)
        if pcell is None:
            raise stick.StickError(path, entry, "SG13_dev has no PCell %s" % device["pcell"])
        declaration = pcell.pcell_declaration()
        known = {parameter.name for parameter in declaration.get_parameters()}
        for name in params:
            if name not in known:
                raise stick.StickError(path, entry, "PCell %s has no parameter '%s'" % (device["pcell"], name))
        y = data["rows"][device["row"]]
        transform = pya.Trans(TRANSFORMS[device["orient"]], to_dbu(device["x"]), to_dbu(y))
        extent = pcell.bbox().transformed(transform)
        stick.check_inside(path, entry, microns(extent), width, stick.cell_height(data))
        top.insert(pya.CellInstArray(pcell.cell_index(), transform))
        placed[device["name"]] = (pcell, transform)
    return placed


def layer_index(layout, name, datatype=None):
    number, base = stick.LAYERS[name]
    return layout.layer(number, base if datatype is None else datatype)


def terminal_boxes(layout, data, placed):
    """Pin rectangle of every device terminal, in cell coordinates."""
    path = data["_path"]
    label_layer = layout.layer(*stick.LABEL_LAYER)
    terminals = {}
    for device in data["device"]:
        pcell, transform = placed[device["name"]]
        for terminal, (layer, rule, key) in stick.TERMINALS[device["pcell"]].items():
            datatype = None if rule == "plate" else stick.PIN_DATATYPE
            pins = pya.Region(pcell.begin_shapes_rec(layer_index(layout, layer, datatype))).merged()
            boxes = [polygon.bbox() for polygon in pins.each()]
            chosen = None
            if rule == "label":
                texts = pya.Texts(pcell.begin_shapes_rec(label_layer))
                for text in texts.each():
                    if text.string == key:
                        chosen = next((pin for pin in boxes if pin.contains(text.position())), None)
            elif rule == "plate":
                chosen = max(boxes, key=lambda pin: pin.area(), default=None)
            else:
                along = (lambda pin: (pin.left, pin.bottom)) if rule == "x" else (lambda pin: (pin.bottom, pin.left))
                ordered = sorted(boxes, key=along)
                chosen = ordered[key] if key < len(ordered) else None
            if chosen is None:
                raise stick.StickError(path, device["entry"], "PCell %s shows no pin for terminal %s"
                                       % (device["pcell"], terminal))
            terminals["%s.%s" % (device["name"], terminal)] = microns(chosen.transformed(transform))
    for rect in data["rect"]:
        if rect.get("name"):
            terminals[rect["name"]] = rect["box"]
    return terminals


def pcell_claims(layout, data, placed, terminals):
    """Metal of the PCells on tracked layers, each under its terminal's net."""
    bound = {}
    binders = [(item, terminal) for item in data.get("wire", []) for terminal in item.get("lands", [])]
    binders += [(via, via["at"]) for via in data.get("via", []) if "." in via.get("at", "")]
    for item, terminal in binders:
        net, entry = bound.setdefault(terminal, (item["net"], item["entry"]))
        if net != item["net"]:
            raise stick.StickError(data["_path"], item["entry"], "puts net %s on terminal %s, which %s gave net %s"
                                   % (item["net"], terminal, entry, net))

    claims = []
    for device in data["device"]:
        pcell, transform = placed[device["name"]]
        for layer in template.TRACK_LAYERS:
            metal = pya.Region(pcell.begin_shapes_rec(layer_index(layout, layer))).merged()
            for polygon in metal.each():
                shape = microns(polygon.bbox().transformed(transform))
                owner = device["name"]
                for terminal, (terminal_layer, _, _) in stick.TERMINALS[device["pcell"]].items():
                    name = "%s.%s" % (device["name"], terminal)
                    if terminal_layer == layer and overlaps(shape, terminals[name]):
                        owner = name
                net, _ = bound.get(owner, (owner, None))
                claims.append((layer, shape, net, "%s (PCell metal)" % owner, device["name"]))
    return claims


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def build(data, out):
    path = data["_path"]
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = DBU
    if pya.Library.library_by_name("SG13_dev") is None:
        raise stick.StickError(path, "kit", "SG13_dev PCells not found; set KLAYOUT_PATH to the kit")
    top = layout.create_cell(data["cell"])
    width = stick.cell_width(data)
    height = stick.cell_height(data)

    def shapes(name, datatype=None):
        return top.shapes(layer_index(layout, name, datatype))

    placed = place_devices(layout, top, data)
    terminals = terminal_boxes(layout, data, placed)

    # claims: template, PCell metal, via pads, wires, pins
    claims = stick.Claims(path)
    for layer, coordinates, net, owner in stick.template_claims(data):
        claims.add(layer, coordinates, net, owner)
    for layer, coordinates, net, owner, device in pcell_claims(layout, data, placed, terminals):
        claims.add(layer, coordinates, net, owner, device)
    vias = []
    for via in data.get("via", []):
        centre = stick.via_centre(via, terminals, data)
        pads = stick.via_shapes(via, centre)
        for layer, coordinates in pads:
            stick.check_inside(path, via["entry"], coordinates, width, height)
            claims.add(layer, coordinates, via["net"], via["entry"])
        vias.append(pads)
    for item in data.get("wire", []) + data.get("pin", []):
        claims.add(item["layer"], stick.item_box(item), item["net"], item["entry"])

    # template rails, bias rail and guards
    for name, coordinates, net, is_pin in stick.template_shapes(data):
        shapes(name).insert(box(coordinates))
        if is_pin:
            pin(shapes, name, coordinates, net)

    for rect in data["rect"]:
        shapes(rect["layer"]).insert(box(rect["box"]))
    for item in data.get("wire", []):
        shapes(item["layer"]).insert(box(stick.item_box(item)))
    for pads in vias:
        for name, coordinates in pads:
            shapes(name).insert(box(coordinates))
    for item in data.get("pin", []):
        coordinates = stick.item_box(item)
        shapes(item["layer"]).insert(box(coordinates))
        pin(shapes, item["layer"], coordinates, item["net"])

    shapes_boundary = top.shapes(layout.layer(*stick.BOUNDARY))
    shapes_boundary.insert(pya.Box(0, 0, to_dbu(width), to_dbu(height)))
    layout.write(out)


def pin(shapes, name, coordinates, net):
    """Pin shape with its label at the centre."""
    shapes(name, stick.PIN_DATATYPE).insert(box(coordinates))
    x0, y0, x1, y1 = coordinates
    shapes(name, stick.TEXT_DATATYPE).insert(pya.Text(net, pya.Trans(to_dbu((x0 + x1) / 2), to_dbu((y0 + y1) / 2))))


def main():
    stick_path = globals().get("stick_file")
    out = globals().get("out")
    if not isinstance(stick_path, str) or not isinstance(out, str):
        print("convert: give -rd stick_file=FILE -rd out=GDS")
        sys.exit(2)
    try:
        data = stick.load(stick_path)
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        build(data, out)
    except stick.StickError as error:
        print("ERROR %s" % error)
        sys.exit(1)
    print("wrote %s" % out)


main()
