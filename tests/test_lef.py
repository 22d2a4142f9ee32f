# ----------------------------------------------------------------------------
# tests/test_lef.py
# LEF writer on drawn and on broken layouts
# ----------------------------------------------------------------------------

import os

import klayout.db as db
import pytest

from conftest import ROOT
from felane import template
from felane.layout import lef, stick

STICK = {"cell": "case_lef", "kit": "ihp-sg13g2", "sites": 30,
         "ports": ["A", "VCC", "VEE"], "outputs": []}


def layout_with(tmp_path, pins):
    """A cell with the given (layer, box, label or None) pin shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case_lef")
    for name, box, label in pins:
        number, _ = stick.LAYERS[name]
        shape = db.DBox(*box)
        cell.shapes(layout.layer(number, 0)).insert(shape)
        cell.shapes(layout.layer(number, stick.PIN_DATATYPE)).insert(shape)
        if label:
            cell.shapes(layout.layer(number, stick.TEXT_DATATYPE)).insert(
                db.DText(label, db.DTrans(shape.center().x, shape.center().y)))
    path = str(tmp_path / "case_lef.gds")
    layout.write(path)
    return path


RAILS = [("Metal1", (0, 0, 14.4, 0.63), "VEE"), ("Metal1", (0, 29.61, 14.4, 30.24), "VCC")]


def test_pins_and_size(tmp_path):
    gds = layout_with(tmp_path, RAILS + [("Metal2", (4.7, 8.4, 4.9, 10.6), "A")])
    text = lef.cell_lef(gds, STICK)
    assert "SIZE 14.400 BY 30.240 ;" in text
    assert "SITE %s ;" % template.SITE_NAME in text
    assert "RECT 4.700 8.400 4.900 10.600 ;" in text
    assert "USE GROUND ;" in text and "USE POWER ;" in text


def test_one_row_is_core(tmp_path):
    gds = layout_with(tmp_path, RAILS + [("Metal2", (4.7, 8.4, 4.9, 10.6), "A")])
    assert "  CLASS CORE ;\n" in lef.cell_lef(gds, STICK)


def test_two_rows_are_a_block(tmp_path):
    rails = RAILS[:1] + [("Metal1", (0, 29.61, 14.4, 30.87), "VCC"), ("Metal1", (0, 59.85, 14.4, 60.48), "VEE")]
    gds = layout_with(tmp_path, rails + [("Metal2", (4.7, 20.0, 4.9, 40.0), "A")])
    text = lef.cell_lef(gds, dict(STICK, site_rows=2))
    assert "  CLASS BLOCK ;\n" in text
    assert "SIZE 14.400 BY 60.480 ;" in text
    assert "RECT 0.000 59.850 14.400 60.480 ;" in pin_block(text, "VEE")


def test_unlabelled_pin_refused(tmp_path):
    gds = layout_with(tmp_path, RAILS + [("Metal2", (4.7, 8.4, 4.9, 10.6), None)])
    with pytest.raises(lef.LefError, match="has no label"):
        lef.cell_lef(gds, STICK)


def test_port_without_pin_refused(tmp_path):
    gds = layout_with(tmp_path, RAILS)
    with pytest.raises(lef.LefError, match="port A has no pin shape"):
        lef.cell_lef(gds, STICK)


def test_missing_layout_refused(tmp_path):
    with pytest.raises(lef.LefError, match="no layout"):
        lef.cell_lef(str(tmp_path / "no_such.gds"), STICK)


def test_committed_site():
    with open(os.path.join(ROOT, "lef", "felane_site.lef")) as handle:
        text = handle.read()
    assert "SIZE 0.480 BY 30.240 ;" in text


# ----------------------------------------------------------------------------
# Pin pieces
# ----------------------------------------------------------------------------


def add_metal(gds, shapes):
    """Draw extra (layer, box) shapes with no pin or label into a case layout."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell("case_lef")
    for name, box in shapes:
        number, _ = stick.LAYERS[name]
        cell.shapes(layout.layer(number, 0)).insert(db.DBox(*box))
    layout.write(gds)
    return gds


def pin_block(text, port):
    return text.split("  PIN %s\n" % port)[1].split("  END %s\n" % port)[0]


def obstruction_block(text):
    return text.split("  OBS\n")[1].split("  END\n")[0]


def test_pin_slice_of_wide_wire_takes_the_wire(tmp_path):
    gds = layout_with(tmp_path, RAILS + [("Metal2", (8.06, 11.3, 8.26, 14.5), "A")])
    add_metal(gds, [("Metal2", (7.58, 11.025, 8.74, 14.865))])
    text = lef.cell_lef(gds, STICK)
    assert "RECT 7.580 11.025 8.740 14.865 ;" in pin_block(text, "A")
    assert "  OBS\n" not in text


def test_net_metal_on_other_layers_stays_obstruction(tmp_path):
    gds = layout_with(tmp_path, RAILS + [("Metal2", (4.7, 8.4, 4.9, 10.6), "A")])
    add_metal(gds, [("Via2", (4.705, 10.305, 4.895, 10.495)),
                    ("Metal3", (4.6, 10.3, 9.0, 10.5))])
    text = lef.cell_lef(gds, STICK)
    assert "Metal3" not in pin_block(text, "A")
    assert "RECT 4.600 10.300 9.000 10.500 ;" in obstruction_block(text)


def test_rail_keeps_drawn_shape(tmp_path):
    gds = layout_with(tmp_path, RAILS + [("Metal2", (4.7, 8.4, 4.9, 10.6), "A")])
    add_metal(gds, [("Metal1", (1.0, 0.63, 1.5, 3.0))])
    text = lef.cell_lef(gds, STICK)
    assert "RECT 1.000 0.630 1.500 3.000 ;" in obstruction_block(text)
    assert "RECT 0.000 0.000 14.400 0.630 ;" in pin_block(text, "VEE")


def test_obstructions_spaced_at_their_width(tmp_path):
    gds = layout_with(tmp_path, RAILS + [("Metal2", (4.7, 8.4, 4.9, 10.6), "A")])
    assert "USEMINSPACING OBS OFF ;" in lef.cell_lef(gds, STICK)
