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


def to_dbu(value):
    return int(round(value / DBU))


def box(coordinates):
    x0, y0, x1, y1 = coordinates
    return pya.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1))


TRANSFORMS = {
    "R0": pya.Trans.R0, "R90": pya.Trans.R90, "R180": pya.Trans.R180,
    "R270": pya.Trans.R270, "MX": pya.Trans.M0, "MY": pya.Trans.M90,
}


def build(data, out):
    path = data["_path"]
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = DBU
    if pya.Library.library_by_name("SG13_dev") is None:
        raise stick.StickError(path, "kit", "SG13_dev PCells not found; set KLAYOUT_PATH to the kit")
    top = layout.create_cell(data["cell"])
    width = stick.cell_width(data)
    height = template.SITE_HEIGHT

    def layer(name, datatype=None):
        number, base = stick.LAYERS[name]
        return layout.layer(number, base if datatype is None else datatype)

    # devices
    for device in data.get("device", []):
        entry = "device %s" % device["name"]
        params = dict(device["params"])
        pcell = layout.create_cell(device["pcell"], "SG13_dev", params)
        if pcell is None:
            raise stick.StickError(path, entry, "SG13_dev has no PCell %s" % device["pcell"])
        declaration = pcell.pcell_declaration()
        known = {parameter.name for parameter in declaration.get_parameters()}
        for name in params:
            if name not in known:
                raise stick.StickError(path, entry, "PCell %s has no parameter '%s'"
                                       % (device["pcell"], name))
        y = data["rows"][device["row"]]
        transform = pya.Trans(TRANSFORMS[device.get("orient", "R0")], to_dbu(device["x"]), to_dbu(y))
        extent = pcell.bbox().transformed(transform)
        stick.check_inside(path, entry, (extent.left * DBU, extent.bottom * DBU,
                                         extent.right * DBU, extent.top * DBU), width, height)
        top.insert(pya.CellInstArray(pcell.cell_index(), transform))

    # template rails, bias rail and guards
    for name, coordinates, net, is_pin in stick.template_shapes(data):
        top.shapes(layer(name)).insert(box(coordinates))
        if is_pin:
            pin(top, layer, name, coordinates, net)

    # straps
    for strap in data.get("strap", []):
        target = top.shapes(layer(strap["layer"]))
        if "rect" in strap:
            target.insert(box(stick.item_box(strap)))
        else:
            points = [pya.Point(to_dbu(x), to_dbu(y)) for x, y in strap["path"]]
            target.insert(pya.Path(points, to_dbu(strap["width"]), to_dbu(strap["width"]) // 2,
                                   to_dbu(strap["width"]) // 2).polygon())

    # vias
    for via in data.get("via", []):
        for name, coordinates in stick.via_shapes(via):
            top.shapes(layer(name)).insert(box(coordinates))

    # pins on template tracks
    for item in data.get("pin", []):
        coordinates = stick.pin_box(item)
        top.shapes(layer(item["layer"])).insert(box(coordinates))
        pin(top, layer, item["layer"], coordinates, item["net"])

    top.shapes(layout.layer(*stick.BOUNDARY)).insert(pya.Box(0, 0, to_dbu(width), to_dbu(height)))
    layout.write(out)


def pin(top, layer, name, coordinates, net):
    """Pin shape with its label at the centre."""
    top.shapes(layer(name, stick.PIN_DATATYPE)).insert(box(coordinates))
    x0, y0, x1, y1 = coordinates
    top.shapes(layer(name, stick.TEXT_DATATYPE)).insert(
        pya.Text(net, pya.Trans(to_dbu((x0 + x1) / 2), to_dbu((y0 + y1) / 2))))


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
