# ----------------------------------------------------------------------------
# tests/test_convert.py
# Stick converter: refused inputs and one drawn cell
# ----------------------------------------------------------------------------

import glob
import os
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from felane.layout import lef, stick

KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


STICKS = sorted(glob.glob(os.path.join(ROOT, "felane", "sticks", "*.toml")))

# Committed cells drawn over two rows, as block-class macros
TWO_ROW_CELLS = ("qcml_latch",)


def convert(name, tmp_path, folder=CASES):
    """Run the converter under KLayout; returns (exit code, output, gds)."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    gds = tmp_path / (name + ".gds")
    result = subprocess.run(
        ["klayout", "-zz", "-r", os.path.join(ROOT, "felane", "layout", "convert.py"),
         "-rd", "stick_file=" + os.path.join(folder, name + ".toml"), "-rd", "out=" + str(gds)],
        capture_output=True, text=True, env={**os.environ, "KLAYOUT_PATH": KLAYOUT_PATH},
        timeout=120)
    return result.returncode, result.stdout + result.stderr, gds


# ----------------------------------------------------------------------------
# Refused before any PCell is made
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, entry, words", [
    ("stick_garbled", "file", "not valid TOML"),
    ("stick_missing_param", "device q1", "needs parameter 'we'"),
    ("stick_pin_off_track", "pin A", "track 11 is not allowed"),
    ("stick_nokit", "kit", "kit 'nokit'"),
    ("stick_clock_at_edge", "pin CK", "must stop 0.48 um inside"),
    ("stick_row_order", "device q1", "row pair lists it after q2"),
])
def test_refused(name, entry, words):
    path = os.path.join(CASES, name + ".toml")
    with pytest.raises(stick.StickError) as caught:
        stick.load(path)
    message = str(caught.value)
    assert message.startswith(path + ": " + entry + ": ")
    assert words in message


def test_missing_file():
    with pytest.raises(stick.StickError, match="no such stick"):
        stick.load(os.path.join(CASES, "no_such_stick.toml"))


def test_clock_pin_inset_loads():
    stick.load(os.path.join(CASES, "stick_clock_inset.toml"))


def test_good_stick_loads():
    data = stick.load(os.path.join(CASES, "stick_good.toml"))
    assert stick.cell_width(data) == pytest.approx(14.40)
    assert stick.cell_height(data) == pytest.approx(30.24)


# ----------------------------------------------------------------------------
# Drawn with the kit's PCells
# ----------------------------------------------------------------------------

def test_device_at_edge_draws(tmp_path):
    code, output, gds = convert("stick_good", tmp_path)
    assert code == 0, output
    assert gds.exists()


def test_device_past_edge_refused(tmp_path):
    code, output, gds = convert("stick_past_edge", tmp_path)
    assert code == 1
    assert "stick_past_edge.toml: device q1: extent" in output
    assert "lies outside the cell" in output
    assert not gds.exists()


def test_refusal_reaches_converter(tmp_path):
    code, output, _ = convert("stick_nokit", tmp_path)
    assert code == 1
    assert "stick_nokit.toml: kit: kit 'nokit'" in output


# ----------------------------------------------------------------------------
# Claims against PCell metal and wide wires
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, entry, words", [
    ("stick_wire_over_plate", "wire 1 (A)", "net A on Metal2 overlaps net q1.e of q1.e (PCell metal)"),
    ("stick_beside_wide_metal3", "wire 2 (Q)", "net Q on Metal3 comes 0.220 um from net P of wire 1 (P) "
                                               "(needs 0.24 um)"),
    ("stick_wire_beside_via_pad", "wire 1 (Q)", "net Q on Metal2 comes 0.190 um from net P of via 1 (P)"),
    ("stick_terminal_two_nets", "via 1 (A)", "puts net A on terminal q1.e, which wire 1 (tail) gave net tail"),
])
def test_claim_refused(name, entry, words, tmp_path):
    code, output, gds = convert(name, tmp_path)
    assert code == 1, output
    assert "%s.toml: %s: %s" % (name, entry, words) in output
    assert not gds.exists()


@pytest.mark.parametrize("name", [
    "stick_wire_beside_plate",
    "stick_wire_lands_on_plate",
    "stick_clear_of_wide_metal3",
    "stick_beside_wide_metal2",
    "stick_wire_clear_of_via_pad",
])
def test_claim_clear(name, tmp_path):
    code, output, gds = convert(name, tmp_path)
    assert code == 0, output
    assert gds.exists()


def layer_regions(gds):
    """Flat copy of every layer.

    A Region made straight from the shape iterator is empty once its
    layout is freed, so the shapes are copied in.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region()
        region.insert(top.begin_shapes_rec(index))
        regions[(info.layer, info.datatype)] = region
    return regions


def test_array_draws_as_written_list(tmp_path):
    code, output, repeated = convert("stick_array", tmp_path)
    assert code == 0, output
    code, output, written = convert("stick_array_written", tmp_path)
    assert code == 0, output
    first, second = layer_regions(repeated), layer_regions(written)
    assert set(first) == set(second)
    for key in first:
        assert (first[key] ^ second[key]).is_empty(), key


@pytest.mark.parametrize("path", STICKS, ids=os.path.basename)
def test_committed_stick_converts(path, tmp_path):
    data = stick.load(path)
    name = os.path.splitext(os.path.basename(path))[0]
    assert stick.cell_width(data) == pytest.approx(14.40)
    assert stick.site_rows(data) == (2 if name in TWO_ROW_CELLS else 1)
    code, output, gds = convert(name, tmp_path, folder=os.path.dirname(path))
    assert code == 0, output
    assert gds.exists()


# ----------------------------------------------------------------------------
# Two-row cells
# ----------------------------------------------------------------------------

def boxes(region):
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in (polygon.bbox() for polygon in region.merged().each()))


def labels(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.top_cell().shapes(layout.layer(layer, stick.TEXT_DATATYPE))
    return sorted((shape.text.string, round(shape.text.y * layout.dbu, 3)) for shape in shapes.each())


@pytest.fixture(scope="module")
def two_rows(tmp_path_factory):
    code, output, gds = convert("stick_two_rows", tmp_path_factory.mktemp("two_rows"))
    assert code == 0, output
    return gds


def test_two_row_rails(two_rows):
    regions = layer_regions(two_rows)
    rails = [(0.0, 0.0, 14.4, 0.63), (0.0, 29.61, 14.4, 30.87), (0.0, 59.85, 14.4, 60.48)]
    assert boxes(regions[(8, stick.PIN_DATATYPE)]) == rails
    assert labels(two_rows, 8) == [("VCC", 30.24), ("VEE", 0.315), ("VEE", 60.165)]
    metal3 = boxes(regions[(30, stick.PIN_DATATYPE)])
    for rail in rails:
        assert rail in metal3
    assert boxes(regions[stick.BOUNDARY]) == [(0.0, 0.0, 14.4, 60.48)]


def test_two_row_bias_rail_in_each_row(two_rows):
    found = labels(two_rows, 30)
    assert ("VBN", 1.68) in found and ("VBN", 58.8) in found
    assert [y for net, y in found if net == "VEE"] == [0.315, 1.26, 2.1, 58.38, 59.22, 60.165]
    assert ("CK", 57.54) in found


def test_two_row_stitches_clear_the_crossing_wire(two_rows):
    metal2 = layer_regions(two_rows)[(10, 0)]
    band = metal2 & db.Region(db.Box(0, 29610, 14400, 30870))
    wire = db.Region(db.Box(4700, 20000, 4900, 40000))
    pads = (band - wire).merged()
    assert pads.count() == 13
    assert pads.separation_check(wire, 210).is_empty()


def test_two_row_lef(two_rows):
    text = lef.cell_lef(str(two_rows), stick.load(os.path.join(CASES, "stick_two_rows.toml")))
    assert "  CLASS BLOCK ;\n" in text
    assert "  SIZE 14.400 BY 60.480 ;\n" in text
    vcc = text.split("  PIN VCC\n")[1].split("  END VCC\n")[0]
    assert vcc.count("RECT 0.000 29.610 14.400 30.870 ;") == 2
    vee = text.split("  PIN VEE\n")[1].split("  END VEE\n")[0]
    assert "RECT 0.000 59.850 14.400 60.480 ;" in vee
    assert "RECT 4.700 20.000 4.900 40.000 ;" in text.split("  PIN A\n")[1]


def test_one_row_lef_stays_core(tmp_path):
    code, output, gds = convert("stick_good", tmp_path)
    assert code == 0, output
    text = lef.cell_lef(str(gds), stick.load(os.path.join(CASES, "stick_good.toml")))
    assert "  CLASS CORE ;\n" in text
    assert "  SIZE 14.400 BY 30.240 ;\n" in text
    assert boxes(layer_regions(gds)[stick.BOUNDARY]) == [(0.0, 0.0, 14.4, 30.24)]


def test_three_rows_refused(tmp_path):
    code, output, gds = convert("stick_three_rows", tmp_path)
    assert code == 1
    assert "stick_three_rows.toml: site_rows: site_rows must be a whole number from 1 to 2, not 3" in output
    assert not gds.exists()


def test_device_past_top_refused(tmp_path):
    code, output, gds = convert("stick_two_rows_past_top", tmp_path)
    assert code == 1
    assert "stick_two_rows_past_top.toml: device tie_top: extent" in output
    assert "lies outside the cell (0, 0; 14.400, 60.480)" in output
    assert not gds.exists()


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

def test_via_pads_meet_area():
    shapes = stick.via_shapes({"layers": ["Metal1", "Metal3"]}, (1.0, 1.0))
    pads = {layer: box for layer, box in shapes if layer.startswith("Metal")}
    for layer, least in (("Metal1", 0.09), ("Metal2", 0.144), ("Metal3", 0.144)):
        x0, y0, x1, y1 = pads[layer]
        assert (x1 - x0) * (y1 - y0) >= least - 1e-9


def test_via_in_wire_keeps_thin_side():
    shapes = stick.via_shapes({"layers": ["Metal2", "Metal3"], "enclose": {"Metal3": "x"}}, (0.0, 1.68))
    x0, y0, x1, y1 = [box for layer, box in shapes if layer == "Metal3"][0]
    assert y1 - y0 == pytest.approx(0.20)
    assert x1 - x0 == pytest.approx(0.29)


def test_pin_on_track():
    box = stick.pin_box({"net": "Y", "layer": "Metal2", "track": 17, "span": [1.0, 2.0]})
    assert (box[0] + box[2]) / 2 == pytest.approx(8.16)
