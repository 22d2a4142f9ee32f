# ----------------------------------------------------------------------------
# tests/test_slice_compliance.py
# Tail slice compliance probe
# ----------------------------------------------------------------------------

import re
import shutil

import pytest

from felane.study import slice_compliance as probe

GOOD = "slice_0_ua = 208.1\nslice_1_ua = 249.5\nslice_2_ua = 267.6\n"


def reference_block(text):
    match = re.search(r"xmref\n\+ ([^\n]*)\n\+ (\S+)\n\+ ([^\n]*)", text)
    assert match, text
    return match.group(1).split(), match.group(2), match.group(3)


# ----------------------------------------------------------------------------
# Deck and mirror copy
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, model", [("lv", "sg13_lv_nmos"), ("hv", "sg13_hv_nmos")])
def test_device_kind_in_slice_and_reference(device, model):
    text = probe.deck("slow", 125, 2.835, 32.0, 2.0, 16, 1.27, device)
    mirror = probe.mirror(32.0, 2.0, 1.27, device)
    assert "xm d VBN s 0 %s w=32u l=2u ng=16" % model in text
    _, found, sizes = reference_block(mirror)
    assert found == model
    assert "w='6.4u' l='2u'" in sizes
    assert ("cornerMOShv.lib mos_ss" in text) == (device == "hv")


def test_hv_leaves_no_lv_device_but_the_capacitor():
    text = probe.deck("tt", 25, 2.7, 8.0, 1.0, 4, 1.27, "hv")
    mirror = probe.mirror(8.0, 1.0, 1.27, "hv")
    assert "sg13_lv_nmos" not in text
    assert mirror.count("sg13_lv_nmos") == 1 and "xmcap\n+ VEE VBN VEE VEE \n+ sg13_lv_nmos" in mirror


def test_drawn_degeneration_in_slice_and_reference():
    text = probe.deck("tt", 25, 2.7, 4.0, 0.5, 2, 1.27)
    mirror = probe.mirror(4.0, 0.5, 1.27)
    assert "xr s 0 0 rppd w=1u l=1.27u" in text
    assert mirror.count("rppd\n+ w='1u' l='1.27u'") == 5


def test_no_rppd_without_degeneration():
    text = probe.deck("tt", 25, 2.7, 16.0, 1.0, 8, 0.0, "hv")
    mirror = probe.mirror(16.0, 1.0, 0.0, "hv")
    assert "rppd" not in text and "rppd" not in mirror
    assert "xm d VBN 0 0 sg13_hv_nmos w=16u l=1u ng=8" in text
    assert reference_block(mirror)[0] == ["VBN", "VBN", "VEE", "VEE"]
    assert "iref VCC VBN 50u" in text


def test_hv_length_just_under_the_kit_minimum_refused():
    with pytest.raises(probe.StudyError, match="under the kit's 0.45 um"):
        probe.deck("tt", 25, 2.7, 4.0, 0.44, 2, 1.27, "hv")
    with pytest.raises(probe.StudyError, match="under the kit's 0.45 um"):
        probe.mirror(4.0, 0.44, 1.27, "hv")
    assert "sg13_hv_nmos w=4u l=0.45u" in probe.deck("tt", 25, 2.7, 4.0, 0.45, 2, 1.27, "hv")


def test_unknown_device_refused():
    with pytest.raises(probe.StudyError, match="no slice device 'nokit'"):
        probe.deck("tt", 25, 2.7, 4.0, 0.5, 2, 1.27, "nokit")


def test_mirror_without_reference_refused(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bias_mirror.spice").write_text(".SUBCKT bias_mirror VBN VCC VEE\n.ENDS\n")
    monkeypatch.setattr(probe, "ROOT", str(tmp_path))
    with pytest.raises(probe.StudyError, match="no sg13_lv_nmos reference"):
        probe.mirror(4.0, 0.5, 1.27)


# ----------------------------------------------------------------------------
# ngspice figures
# ----------------------------------------------------------------------------

def test_figures_read():
    assert probe.read_currents(0, "noise\n" + GOOD, "case") == {0.3: 208.1, 0.6: 249.5, 1.2: 267.6}


@pytest.mark.parametrize("status, text, words", [
    (0, GOOD.replace("249.5", "abc"), "garbled figure"),
    (0, GOOD.replace("249.5", "nan"), "garbled figure"),
    (0, GOOD.replace(" 249.5", ""), "garbled figure"),
    (0, GOOD + "slice_5_ua = 1.0\n", "garbled figure"),
    (0, GOOD.replace("slice_1_ua = 249.5\n", ""), "no figure for the 0.6 V drain"),
    (0, GOOD + "slice_2_ua = 267.6\n", "two figures for the 1.2 V drain"),
    (0, "Error: unknown subckt: xm\n" + GOOD, "ngspice reports"),
    (1, GOOD, "ngspice exits with 1"),
    (0, "", "no figure for the 0.3, 0.6, 1.2 V drain"),
])
def test_bad_output_refused(status, text, words):
    with pytest.raises(probe.StudyError, match=words):
        probe.read_currents(status, text, "case")


def test_measure_refuses_garbled_run(tmp_path, monkeypatch):
    monkeypatch.setattr(probe, "run_ngspice", lambda folder, deck: (0, GOOD.replace("267.6", "2.6.7")))
    with pytest.raises(probe.StudyError, match="garbled figure"):
        probe.measure("tt", 25, 2.7, str(tmp_path / "run"))


def test_measure_refuses_missing_ngspice(tmp_path, monkeypatch):
    def absent(folder, deck):
        raise FileNotFoundError("ngspice")
    monkeypatch.setattr(probe, "run_ngspice", absent)
    with pytest.raises(probe.StudyError, match="ngspice does not run"):
        probe.measure("tt", 25, 2.7, str(tmp_path / "run"))


def test_sweep_fails_on_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(probe, "run_ngspice", lambda folder, deck: (0, GOOD.replace("slice_2_ua = 267.6\n", "")))
    assert probe.main(["--sweep", "--work", str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# Change and greatest over the points
# ----------------------------------------------------------------------------

def test_change_against_hand_value():
    assert probe.change_pct({0.3: 200.0, 0.6: 250.0, 1.2: 275.0}) == pytest.approx(30.0)


def test_change_without_current_refused():
    with pytest.raises(probe.StudyError, match="0.6 V drain is 0 uA"):
        probe.change_pct({0.3: 0.0, 0.6: 0.0, 1.2: 1.0})


@pytest.mark.parametrize("changes, point, value", [
    ({"a": 12.0, "b": 18.0}, "b", 18.0),
    ({"b": 18.0, "a": 12.0}, "b", 18.0),
    ({"a": -20.0, "b": 15.0}, "a", -20.0),
    ({"b": 15.0, "a": -20.0}, "a", -20.0),
])
def test_greatest_in_both_orders(changes, point, value):
    assert probe.greatest(changes) == (point, value)


def test_greatest_of_nothing_refused():
    with pytest.raises(probe.StudyError, match="no change"):
        probe.greatest({})


# ----------------------------------------------------------------------------
# Sweep forms
# ----------------------------------------------------------------------------

def test_fingers_at_most_two_um():
    assert [probe.fingers_for(width) for width in (2.0, 2.1, 4.0, 32.0)] == [1, 2, 2, 16]


def test_sweep_list_is_fixed():
    forms = probe.sweep_forms()
    assert len(forms) == 64 and len(set(forms)) == 64
    assert all(length >= 0.45 for device, _, length, _, _ in forms if device == "hv")
    assert ("lv", 4.0, 0.5, 2, 1.27) in forms and ("hv", 32.0, 4.0, 16, 0.0) in forms


@pytest.mark.parametrize("reverse", [False, True])
def test_table_picks_best_forms(reverse):
    first = ("lv", 4.0, 0.5, 2, 1.27)
    second = ("hv", 8.0, 1.0, 4, 0.0)
    steady = {point: {0.3: 200.0, 0.6: 250.0, 1.2: 230.0} for point in probe.POINTS}
    hot = {point: {0.3: 200.0, 0.6: 250.0, 1.2: 260.0} for point in probe.POINTS}
    hot[probe.SLOW_HOT] = {0.3: 200.0, 0.6: 250.0, 1.2: 205.0}
    order = [(first, steady), (second, hot)]
    lines = probe.table(dict(reversed(order) if reverse else order))
    assert lines[-2] == "best form over the points: lv 4x0.5 ng2 rppd1.27, 12.0%"
    assert lines[-1] == "best form at slow 125 C: hv 8x1 ng4 none, 2.0%"


# ----------------------------------------------------------------------------
# One ngspice run of the drawn slice
# ----------------------------------------------------------------------------

def test_drawn_slice_at_tt(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    found = probe.measure("tt", 25, 2.7, str(tmp_path / "run"), 4.0, 0.5, 2, 1.27)
    assert 15.0 < probe.change_pct(found) < 35.0
