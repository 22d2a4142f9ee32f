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
