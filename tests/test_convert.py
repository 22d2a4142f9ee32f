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
from felane.layout import stick

KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


STICKS = sorted(glob.glob(os.path.join(ROOT, "felane", "sticks", "*.toml")))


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
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return {(info.layer, info.datatype): db.Region(top.begin_shapes_rec(index))
            for index, info in ((index, layout.get_info(index)) for index in layout.layer_indexes())}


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
    assert stick.cell_width(data) == pytest.approx(14.40)
    name = os.path.splitext(os.path.basename(path))[0]
    code, output, gds = convert(name, tmp_path, folder=os.path.dirname(path))
    assert code == 0, output
    assert gds.exists()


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
