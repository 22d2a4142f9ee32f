# ----------------------------------------------------------------------------
# tests/test_cross.py
# Cross-checks of signoff's figures
# ----------------------------------------------------------------------------

import os
import shutil

import pytest

from conftest import CASES, ROOT
from felane.characterise import cross

VALUES = os.path.join(CASES, "cross_values.csv")
C_ONLY = os.path.join(CASES, "cross_c_only.csv")
LIMITS = os.path.join(ROOT, "signoff", "felane.limits.toml")


# ----------------------------------------------------------------------------
# Reading signoff's values
# ----------------------------------------------------------------------------

def test_values_keep_every_figure_of_a_point():
    values = cross.read_values(VALUES)
    assert values[("cml_buf_x1_delay", "tt")] == [3.66374, 3.74636]
    assert len(values[("cml_buf_x1_mos_bias_off", "fast temp=125 vdd=2.835")]) == 2


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(cross.CrossError, match="no such file"):
        cross.read_values(str(tmp_path / "values.csv"))


def test_missing_column_fails():
    with pytest.raises(cross.CrossError, match="columns are"):
        cross.read_values(os.path.join(CASES, "cross_wrong_column.csv"))


def test_garbled_value_fails():
    with pytest.raises(cross.CrossError, match="'2.8e\\+02mV' is not a number"):
        cross.read_values(os.path.join(CASES, "cross_garbled.csv"))


def test_empty_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(cross.CrossError, match="columns are None"):
        cross.read_values(str(path))


def test_missing_row_fails():
    with pytest.raises(cross.CrossError, match="no value of row cml_buf_x1_swing at slow"):
        cross.figures(cross.read_values(VALUES), "cml_buf_x1_swing", "slow", VALUES)


@pytest.mark.parametrize("text", ["tail_off_v = nan\n", "tail_off_v = $&tail\n", "other = 1\n",
                                  "tail_off_v = 1.45\nError: no such vector tail\n"])
def test_second_simulation_output_refused(text):
    with pytest.raises(cross.CrossError):
        cross.read_figures(text, ["tail_off_v"], "deck")


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, met", [(4.0, True), (4.0001, False), (2.0, True), (1.9999, False)])
def test_absolute_tolerance_just_past(value, met):
    assert cross.within(value, 3.0, 1.0) is met


@pytest.mark.parametrize("value, met", [(90.0, True), (89.99, False), (160.0, True), (160.01, False)])
def test_ratio_band_just_past(value, met):
    assert cross.in_ratio(value, 100.0, 0.9, 1.6) is met


@pytest.mark.parametrize("values", [[3.66, 3.75], [3.75, 3.66]])
def test_greatest_in_either_order(values):
    assert cross.greatest(values) == 3.75


def test_negative_swing_is_out_of_band():
    assert not cross.in_ratio(-287.0, 200.0, 0.9, 1.6)


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

def test_swing_against_worked_value():
    """tt, 2.7 V, 25 C, vbe 0.88 V.

    RL: 260 x 0.68 / 2.012 + 2 x 35 / 2 + 4.96 = 127.8 ohm. rhigh: 1360 x 7 /
    0.42 + 2 x 80 / 0.5 = 22987 ohm at 27 C, 23093 ohm at 25 C. I: 1.000 mA
    and the tail bleed (2.7 - 0.88 + 0.05 - 0.88) / 23093 = 0.0429 mA, so
    1.0429 mA. Ibl: the high level 2.7 - 0.815 - 0.010 = 1.875 V over
    23093 ohm, 0.0812 mA. Swing: 1.0429 x 127.8 + 25.69 x ln(1 + 1.0429 /
    0.0812) = 133.3 + 67.5 = 200.8 mV.
    """
    assert cross.rppd_ohm(2.0, 0.68) + cross.WIRE_Y == pytest.approx(127.8, abs=0.1)
    assert cross.rhigh_ohm(0.5, 7.0, 27) == pytest.approx(22987, abs=1)
    assert cross.swing_hand_mv(2.7, 25, 0.88) == pytest.approx(200.8, abs=0.3)


def test_swing_grows_with_the_corner_vbe_lower():
    # a lower vbe raises the tail node, so the tail bleed and the swing grow
    assert cross.swing_hand_mv(2.7, 25, 0.80) > cross.swing_hand_mv(2.7, 25, 0.88)


def test_decap_against_worked_value():
    # 1.5 fF/um2 x 238.5 um2 + 40 aF/um x 71 um = 357.75 + 2.84 fF
    assert cross.decap_hand_pf() == pytest.approx(0.36059, abs=1e-5)


def test_tail_is_twenty_references():
    assert cross.tail_hand_ma() == pytest.approx(1.0)


def test_slice_is_the_mirror_ratio_times_the_reference():
    # slice 4 um / 0.5 um over reference 0.8 um / 0.5 um is 5, times 50 uA
    assert cross.slice_hand_ua() == pytest.approx(250.0)


@pytest.mark.parametrize("value, met", [(225.0, True), (224.9, False), (275.0, True), (275.1, False)])
def test_slice_band_just_past(value, met):
    assert cross.in_ratio(value, cross.slice_hand_ua(), 0.9, 1.1) is met


@pytest.mark.parametrize("device, message", [
    (("tests/cases/nothing.spice", "bias_mirror", "mref"), "no such file"),
    (("cells/bias_mirror.spice", "bias_mirror", "mnone"), "no device mnone"),
    (("cells/bias_mirror.spice", "bias_mirror", "rd1"), "not an sg13_lv_nmos"),
    (("tests/cases/cross_reference_garbled.spice", "bias_mirror", "mref"), "not a number"),
    (("tests/cases/cross_reference_garbled.spice", "bias_mirror", "mbare"), "no unit"),
])
def test_reference_device_refused(device, message):
    with pytest.raises(cross.CrossError, match=message):
        cross.slice_hand_ua(reference_device=device)


def test_corner_read_from_the_locked_limits():
    assert cross.corner(LIMITS, "fast") == (2.835, -40, 0.91)
    with pytest.raises(cross.CrossError, match="no corner nokit"):
        cross.corner(LIMITS, "nokit")


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def one(met):
    return [cross.result("c", 1.0, 1.0, met, "rule")]


def test_miss_fails():
    assert cross.verdicts(one(False), set())[1] == 1


def test_listed_miss_passes():
    lines, failed = cross.verdicts(one(False), {"cross:c"})
    assert failed == 0 and "listed in signoff/pending" in lines[-1]


def test_listed_check_that_is_met_fails():
    assert cross.verdicts(one(True), {"cross:c"})[1] == 1


def test_listed_check_that_never_ran_fails():
    lines, failed = cross.verdicts(one(True), {"cross:gone"})
    assert failed == 1 and "no such check ran" in lines[-1]


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_one_miss_among_results_fails_the_check(order):
    results = [cross.result("c", 1.0, 1.0, met, "rule") for met in order]
    assert cross.verdicts(results, set())[1] == 1


def test_pending_keys_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows\ncross:a   reason\nfelane:spec:x_*  open\n")
    assert cross.listed(str(path)) == {"cross:a"}


# ----------------------------------------------------------------------------
# All checks on recorded figures
# ----------------------------------------------------------------------------

def test_checks_on_recorded_figures(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    results = cross.run_checks(VALUES, C_ONLY, LIMITS, str(tmp_path))
    assert {item["name"] for item in results} == {
        "cml_buf_x1_swing", "cml_buf_x1_tail", "cml_buf_x1_delay_c_rc", "cml_buf_x1_mos_bias_off_tail",
        "bias_mirror_slice", "lane_tap_decoupling"}
    assert all(item["met"] for item in results)


def test_delay_checked_on_the_greatest(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    c_only = tmp_path / "c_only.csv"
    c_only.write_text("row,where,value,unit,netlist\ncml_buf_x1_delay,tt,2.70,ps,layout\n"
                      "cml_buf_x1_delay,tt,2.75,ps,layout\n")
    results = cross.run_checks(VALUES, str(c_only), LIMITS, str(tmp_path))
    delay = [item for item in results if item["name"] == "cml_buf_x1_delay_c_rc"][0]
    assert (delay["value"], delay["against"], delay["met"]) == (3.74636, 2.75, True)
