# ----------------------------------------------------------------------------
# tests/test_currents.py
# Terminal currents at the stress corners
# ----------------------------------------------------------------------------

import json
import os
import shutil

import pytest

from conftest import CASES, ROOT
from felane.characterise import currents

CONFIG = os.path.join(ROOT, "felane", "characterise", "currents.toml")
LATCH = os.path.join(CASES, "currents_latch.spice")
BUILT = os.path.join(ROOT, "build", "currents", "cml_buf_x1.json")


def run_latch(tmp_path, config):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    out = tmp_path / "latch.json"
    status = currents.main(["--cell", "case_latch", "--netlist", LATCH, "--config", os.path.join(CASES, config),
                            "--out", str(out), "--work", str(tmp_path / "work"), "--jobs", "2"])
    assert status == 0
    with open(out) as handle:
        return json.load(handle)


# ----------------------------------------------------------------------------
# Configuration and states
# ----------------------------------------------------------------------------

def test_buffer_has_two_input_states():
    _, entry = currents.load_config(CONFIG, "cml_buf_x1")
    found = [currents.state_label(*state) for state in currents.states(entry)]
    assert found == ["A=1", "A=0"]


def test_stored_values_multiply_input_states():
    entry = {"inputs": [["D", "D_N", "L1"], ["CK", "CK_N", "L2"]], "stored": [["Q", "Q_N", "L1"]]}
    found = [currents.state_label(*state) for state in currents.states(entry)]
    assert len(found) == 8
    assert "D=1 CK=0 stored Q=1" in found and "D=1 CK=0 stored Q=0" in found


def test_port_without_role_refused():
    _, entry = currents.load_config(CONFIG, "cml_buf_x1")
    with pytest.raises(currents.CurrentsError, match="ports B have no role"):
        currents.port_roles(["A", "A_N", "B", "Y", "Y_N", "VBN", "VCC", "VEE"], entry, "cml_buf_x1")


def test_level_outside_vcc_and_vbe_refused(tmp_path):
    config = tmp_path / "levels.toml"
    config.write_text('[levels]\nL1 = ["vcc - vbe", "open(vcc)"]\n[[cell]]\nname = "x"\n')
    with pytest.raises(currents.CurrentsError, match="may use vcc, vbe and numbers only"):
        currents.load_config(str(config), "x")


def test_cell_missing_from_configuration_refused():
    with pytest.raises(currents.CurrentsError, match="nokit_cell must have exactly one"):
        currents.load_config(CONFIG, "nokit_cell")


def test_stored_deck_sets_nodeset_and_force():
    levels, entry = currents.load_config(os.path.join(CASES, "currents_latch.toml"), "case_latch")
    text = currents.deck("case_latch", [], levels, entry, "tt", 125, {}, {"Q": 0})
    assert ".nodeset v(Q)=2.5850 v(Q_N)=2.8350" in text
    assert "gforce_Q o_Q 0 force 0 0.001" in text
    assert "dc vforce 1 0 -0.05" in text


def test_cells_take_vbn_from_bias_mirror():
    text = currents.deck("cml_buf_x1", [], {}, {}, "tt", 125, {}, {})
    assert ".include %s" % os.path.join(ROOT, "cells", "bias_mirror.spice") in text
    assert "iref o_VCC o_VBN 5e-05" in text
    assert "xbias o_VBN o_VCC 0 bias_mirror" in text


def test_every_deck_takes_the_tighter_reltol():
    text = currents.deck("cml_buf_x1", [], {}, {}, "tt", 125, {}, {})
    assert ".options reltol=0.0001" in text.splitlines()


def test_bias_mirror_takes_the_reference_alone():
    text = currents.deck("bias_mirror", [], {}, {}, "tt", 125, {}, {})
    assert "iref o_VCC o_VBN 5e-05" in text
    assert "xbias" not in text and "bias_mirror.spice" not in text


@pytest.mark.parametrize("text, words", [
    ("", "ngspice wrote no result"),
    ("No. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.0\n", "2 names, 1 points and 1 values"),
])
def test_short_raw_refused(tmp_path, text, words):
    path = tmp_path / "op.raw"
    if text:
        path.write_text(text)
    with pytest.raises(currents.CurrentsError, match=words):
        currents.read_raw(str(path))


def test_raw_gives_last_point(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("No. Points: 2\nVariables:\n\t0\tv(a)\tvoltage\n\t1\ti(vt0)\tcurrent\n"
                    "Values:\n 0\t1.0\n\t2.0\n 1\t3.0\n\t4.0\n")
    assert currents.read_raw(str(path)) == {"v(a)": 3.0, "i(vt0)": 4.0}


# ----------------------------------------------------------------------------
# Cross-coupled pair: stored values against the balanced point
# ----------------------------------------------------------------------------

def test_stored_values_hold_at_every_corner(tmp_path):
    result = run_latch(tmp_path, "currents_latch.toml")
    assert len(result["runs"]) == 12
    for run in result["runs"]:
        q1 = run["currents"]["q1.c"]
        q2 = run["currents"]["q2.c"]
        tail = run["currents"]["m1.d"]
        on, off = (q1, q2) if run["state"] == "stored Q=1" else (q2, q1)
        assert on > 0.9 * tail and off < 0.05 * tail, run["name"]


def test_unset_pair_settles_balanced(tmp_path):
    """Why stored values are set: left alone the solver finds half the
    tail in each side, so a check would pass two cuts where one side
    carries the whole tail."""
    result = run_latch(tmp_path, "currents_latch_unset.toml")
    for run in result["runs"]:
        q1 = run["currents"]["q1.c"]
        q2 = run["currents"]["q2.c"]
        assert q1 == pytest.approx(q2, rel=0.01), run["name"]


# ----------------------------------------------------------------------------
# cml_buf_x1 as built
# ----------------------------------------------------------------------------

def test_buffer_currents_cover_corners_and_sense():
    if not os.path.exists(BUILT):
        pytest.fail("%s is missing; make currents writes it" % BUILT)
    with open(BUILT) as handle:
        result = json.load(handle)
    grid = {(run["corner"], run["temperature"], run["state"]) for run in result["runs"]}
    assert grid == {(corner, temperature, state) for corner in ("tt", "slow", "fast")
                    for temperature in (-40, 125) for state in ("A=1", "A=0")}
    for run in result["runs"]:
        assert run["vcc"] == 2.835
        values = run["currents"]
        on = "qa" if run["state"] == "A=1" else "qb"
        assert values[on + ".c"] > 0.9e-3
        assert values[on + ".e"] < -0.9e-3
        assert values["VEE"] == pytest.approx(-values["VCC"] - values["A"] - values["A_N"], abs=1e-9)


def test_bias_mirror_reference_device_carries_the_reference(tmp_path):
    # every point: 50 uA in at VBN, through mref and its five resistors, out at VEE
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    out = tmp_path / "bias_mirror.json"
    status = currents.main(["--cell", "bias_mirror", "--netlist", os.path.join(ROOT, "cells", "bias_mirror.spice"),
                            "--config", CONFIG, "--out", str(out), "--work", str(tmp_path / "work"),
                            "--jobs", "2"])
    assert status == 0
    with open(out) as handle:
        result = json.load(handle)
    assert len(result["runs"]) == 6
    for run in result["runs"]:
        values = run["currents"]
        assert values["mref.d"] == pytest.approx(50e-6, rel=1e-3)
        assert values["rd5.n"] == pytest.approx(-50e-6, rel=1e-3)
        assert values["VBN"] == pytest.approx(-50e-6, rel=1e-3)
        assert values["VEE"] == pytest.approx(50e-6, rel=1e-3)
        # the thin-oxide capacitor's gate leaks about 10 nA at 125 C, under
        # 0.1% of the reference
        assert abs(values["mcap.g"]) < 1e-3 * 50e-6
