# ----------------------------------------------------------------------------
# tests/test_convert.py
# Stick converter: refused inputs and one drawn cell
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from felane.layout import stick

KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def convert(name, tmp_path):
    """Run the converter under KLayout; returns (exit code, output, gds)."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    gds = tmp_path / (name + ".gds")
    result = subprocess.run(
        ["klayout", "-zz", "-r", os.path.join(ROOT, "felane", "layout", "convert.py"),
         "-rd", "stick_file=" + os.path.join(CASES, name + ".toml"), "-rd", "out=" + str(gds)],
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
