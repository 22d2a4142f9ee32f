# ----------------------------------------------------------------------------
# tests/test_cross.py
# Cross-checks of signoff's figures
# ----------------------------------------------------------------------------

import math
import os
import shutil
import tomllib

import pytest

from conftest import CASES, ROOT
from felane.characterise import cross

VALUES = os.path.join(CASES, "cross_values.csv")
LIMITS = os.path.join(ROOT, "signoff", "felane.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "felane.toml")
EXTRACTED = os.path.join(CASES, "cross_extracted.spice")


def case(name):
    return os.path.join(CASES, name)


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


# ----------------------------------------------------------------------------
# Reading signoff's values
# ----------------------------------------------------------------------------

def test_values_keep_every_figure_of_a_point_in_order():
    values = cross.read_values(VALUES)
    assert values[("cml_buf_x1_delay", "tt")] == [3.67058, 3.7541]
    assert values[("bias_mirror_startup", "tt")] == [31.542, 0.0056]
    assert len(values[("cml_buf_x1_mos_bias_off", "fast temp=125 vdd=2.835")]) == 2


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(cross.CrossError, match="no such file"):
        cross.read_values(str(tmp_path / "values.csv"))


def test_missing_column_fails():
    with pytest.raises(cross.CrossError, match="columns are"):
        cross.read_values(case("cross_wrong_column.csv"))


def test_garbled_value_fails():
    with pytest.raises(cross.CrossError, match="'2.8e\\+02mV' is not a number"):
        cross.read_values(case("cross_garbled.csv"))


def test_empty_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(cross.CrossError, match="columns are None"):
        cross.read_values(str(path))


def test_missing_row_fails():
    with pytest.raises(cross.CrossError, match="no value of row cml_buf_x1_swing_settled at fast"):
        cross.figures(cross.read_values(VALUES), "cml_buf_x1_swing_settled", "fast", VALUES)


def test_wrong_count_of_values_fails():
    with pytest.raises(cross.CrossError, match="1 values of row cml_buf_x1_toggle at tt, not 2"):
        cross.figures(cross.read_values(VALUES), "cml_buf_x1_toggle", "tt", VALUES, count=2)


def test_missing_row_stops_every_check(tmp_path):
    values = tmp_path / "values.csv"
    lines = open(VALUES).read().splitlines()
    values.write_text("\n".join(line for line in lines if not line.startswith("cml_buf_x1_toggle")) + "\n")
    with pytest.raises(cross.CrossError, match="cml_buf_x1_toggle"):
        cross.run_checks(str(values), str(tmp_path), LIMITS, str(tmp_path / "work"))


@pytest.mark.parametrize("text", ["tail_off_v = nan\n", "tail_off_v = $&tail\n", "other = 1\n",
                                  "tail_off_v = 1.45\nError: no such vector tail\n"])
def test_second_simulation_output_refused(text):
    with pytest.raises(cross.CrossError):
        cross.read_figures(text, ["tail_off_v"], "deck")


def test_corner_read_from_the_locked_limits():
    assert cross.corner(LIMITS, "fast") == (2.835, -40, 0.91)
    with pytest.raises(cross.CrossError, match="no corner nokit"):
        cross.corner(LIMITS, "nokit")


# ----------------------------------------------------------------------------
# Bands against the rows
# ----------------------------------------------------------------------------

def spec_rows():
    rows = []
    for path in (LIMITS, CONFIG):
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def applies(row, where):
    """A row holds at a point of values.csv: a corner, or a corner with overrides."""
    words = where.split()
    overrides = {key: float(value) for key, value in (word.split("=") for word in words[1:])}
    at = row.get("at", {})
    if set(at) != set(overrides):
        return False
    for key, value in overrides.items():
        allowed = at[key] if isinstance(at[key], list) else [at[key]]
        if value not in [float(item) for item in allowed]:
            return False
    return True


def band_holds(band, low, high):
    """Whether the band, at any second figure about the row's scale, holds [low, high]."""
    scale = high if math.isfinite(high) else low
    for step in range(-60, 61):
        band_low, band_high = band(scale * 10 ** (step / 20))
        if band_low <= low and band_high >= high:
            return True
    return False


@pytest.mark.parametrize("name", sorted(name for name, check in cross.CHECKS.items() if check.row is not None))
def test_no_band_holds_its_rows(name):
    check = cross.CHECKS[name]
    rows = spec_rows()
    figure = [row["figure"] for row in rows if row["name"] == check.row]
    assert len(figure) == 1, "no row %s" % check.row
    held = [row for row in rows if row["figure"] == figure[0] and applies(row, check.where)]
    assert any(row["name"] == check.row for row in held), "%s does not hold at %s" % (check.row, check.where)
    for row in held:
        low, high = row.get("min", 0.0), row.get("max", math.inf)
        assert not band_holds(check.band, low, high), "%s holds row %s" % (name, row["name"])


@pytest.mark.parametrize("name", sorted(name for name, check in cross.CHECKS.items() if check.row is None))
def test_band_without_a_row_catches_a_factor_of_two(name):
    low, high = cross.CHECKS[name].band(1.0)
    assert 0.5 < low <= 1.0 <= high < 2.0


def test_band_test_sees_a_wide_band():
    # 0.5 to 2 times a second figure of 1 mA holds the 0.85 to 1.15 mA tail row
    assert band_holds(cross.ratio_band(0.5, 2.0), 0.85, 1.15)
    assert not band_holds(cross.ratio_band(0.9, 1.1), 0.85, 1.15)


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, met", [(4.0699, True), (4.0701, False), (3.3301, True), (3.3299, False),
                                        (7.4, False), (503.7, False)])
def test_delay_band_of_ten_percent(value, met):
    assert cross.in_band("cml_buf_x1_delay", value, 3.7) is met


@pytest.mark.parametrize("value, met", [(2.2999, True), (2.3001, False), (1.7001, True), (1.6999, False)])
def test_delay_band_of_at_least_0_3_ps(value, met):
    assert cross.in_band("cml_buf_x1_delay", value, 2.0) is met


def test_delay_pairs_rising_with_rising():
    assert all(item["met"] for item in cross.delay_results([3.0, 5.0], [3.0, 5.0]))
    assert not any(item["met"] for item in cross.delay_results([3.0, 5.0], [5.0, 3.0]))


def test_delay_of_a_known_wave():
    wave = cross.read_wave(case("cross_wave_delay.txt"))
    rising, falling = cross.delays_ps(wave, 0.0)
    assert rising == pytest.approx(6.0, abs=1e-9)
    assert falling == pytest.approx(5.5, abs=1e-9)


def test_delay_on_the_wrong_edge_misses():
    wave = cross.read_wave(case("cross_wave_wrong_edge.txt"))
    rising, falling = cross.delays_ps(wave, 0.0)
    assert rising == pytest.approx(505.5, abs=1e-9)
    assert falling == pytest.approx(506.0, abs=1e-9)
    assert not any(item["met"] for item in cross.delay_results([3.7, 3.7], [rising, falling]))


def test_delay_with_no_output_edge_fails():
    wave = cross.read_wave(case("cross_wave_delay.txt"))
    with pytest.raises(cross.CrossError, match="no rising zero crossing"):
        cross.delays_ps(wave, 0.3e-9)


# ----------------------------------------------------------------------------
# Liberty delay
# ----------------------------------------------------------------------------

ARC = {"diff_delay_ps": 3.0, "a_at_cross_v": 1.745, "y_at_cross_v": 1.74, "y_start_v": 1.64, "y_end_v": 1.90,
       "y_slew_ps": 12.0}


def test_single_ended_delay_follows_y_to_its_midpoint():
    # Y lies 30 mV under its midpoint and moves 0.6 x 0.26 V in 12 ps
    assert cross.single_ended_ps(ARC, 1.62, 1.87, 20.0) == pytest.approx(3.0 + 0.03 / (0.156 / 12.0))


def test_single_ended_delay_follows_a_to_its_midpoint():
    figures = dict(ARC, a_at_cross_v=1.7325, y_at_cross_v=1.77)
    # A reaches its midpoint 12.5 mV later, at 0.25 V in 20 ps
    assert cross.single_ended_ps(figures, 1.62, 1.87, 20.0) == pytest.approx(3.0 - 0.0125 / (0.25 / 20.0))


@pytest.mark.parametrize("change", [{"y_end_v": 1.60}, {"y_slew_ps": 0.0}, {"y_slew_ps": -4.0}])
def test_single_ended_delay_of_a_falling_or_still_y_fails(change):
    with pytest.raises(cross.CrossError, match="not two rising edges"):
        cross.single_ended_ps(dict(ARC, **change), 1.62, 1.87, 20.0)


@pytest.mark.parametrize("text", ["diff_delay_ps = 3.1\n", "diff_delay_ps = 3.1\ny_slew_ps = nan\n",
                                  "y_at_cross_v = $&y_at_cross\n"])
def test_arc_deck_output_refused(text):
    with pytest.raises(cross.CrossError):
        cross.read_figures(text, cross.ARC_FIGURES, "arc deck")


def test_liberty_delay_read_at_the_grid_point():
    assert cross.liberty_delay_ps(cross.LIBERTY_TT) > 0


@pytest.mark.parametrize("kwargs, message", [
    ({"kind": "cell_late"}, "no single cell_late table"),
    ({"output": "Z"}, "no single cell_rise table"),
    ({"point": (37e-12, 4e-15)}, "no slew 37"),
])
def test_liberty_delay_off_the_tables_fails(kwargs, message):
    with pytest.raises(cross.CrossError, match=message):
        cross.liberty_delay_ps(cross.LIBERTY_TT, **kwargs)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(cross.CrossError, match="no such file"):
        cross.liberty_delay_ps(str(tmp_path / "felane_tt.lib"))


def test_liberty_band_catches_a_swapped_edge_and_a_factor_of_two():
    rise = cross.liberty_delay_ps(cross.LIBERTY_TT)
    fall = cross.liberty_delay_ps(cross.LIBERTY_TT, kind="cell_fall")
    assert cross.in_band("cml_buf_x1_liberty_delay", rise, rise)
    for wrong in (fall, 2 * rise, rise / 2):
        assert not cross.in_band("cml_buf_x1_liberty_delay", wrong, rise)
        assert not cross.in_band("cml_buf_x1_liberty_delay", rise, wrong)


@pytest.mark.parametrize("value, met", [(5.4999, True), (5.5001, False), (4.5001, True), (4.4999, False)])
def test_liberty_band_just_past_ten_percent(value, met):
    assert cross.liberty_result(value, 5.0)["met"] is met


def test_pin_capacitance_read_from_the_liberty():
    assert cross.liberty_capacitance_ff(cross.LIBERTY_SLOW) > 0
    assert cross.liberty_capacitance_ff(cross.LIBERTY_SLOW, pin="A_N") > 0


@pytest.mark.parametrize("pin", ["VBN_MISSING", "Y_Z"])
def test_pin_without_capacitance_fails(pin):
    with pytest.raises(cross.CrossError, match="has no capacitance"):
        cross.liberty_capacitance_ff(cross.LIBERTY_SLOW, pin=pin)


def test_garbled_liberty_capacitance_fails():
    with pytest.raises(cross.CrossError):
        cross.liberty_capacitance_ff(case("liberty_garbled.lib"))


def test_swing_capacitance_is_the_trapezoid_mean():
    # 2, 4, 6, 4 fF at even steps: (1 + 4 + 6 + 2) / 3 = 4.333 fF
    assert cross.swing_capacitance_ff([2.0, 4.0, 6.0, 4.0]) == pytest.approx(13.0 / 3)
    assert cross.swing_capacitance_ff([4.0, 6.0, 4.0, 2.0]) == pytest.approx(13.0 / 3)


@pytest.mark.parametrize("points", [[5.0], [5.0, -1.0, 5.0], [5.0, float("nan"), 5.0], [5.0, 0.0]])
def test_swing_capacitance_refuses_bad_points(points):
    with pytest.raises(cross.CrossError):
        cross.swing_capacitance_ff(points)


@pytest.mark.parametrize("value, met", [(11.4999, True), (11.5001, False), (8.5001, True), (8.4999, False)])
def test_capacitance_band_just_past_fifteen_percent(value, met):
    assert cross.capacitance_result(value, 10.0, 1.545, 1.795)["met"] is met


def test_capacitance_band_catches_the_base_current_taken_off_too_early():
    # 7.77 fF, charge over swing with the settled base current taken off
    # from the start of the run, against 10.32 fF from the small-signal mean
    assert not cross.in_band("cml_buf_x1_pin_capacitance", 7.77, 10.32)


def test_capacitance_deck_moves_a_n_against_a():
    text = cross.capacitance_deck("build/cross/extracted", "slow", 125, 2.565, 1.545, 1.795)
    assert "va A 0 dc 1.545 ac 1" in text and "vb A_N 0 dc 1.795 ac 1 180" in text
    assert text.count("ac lin 1 1e+09 1e+09") == cross.CAP_POINTS
    assert "alter va = 1.795" in text and "alter vb = 1.545" in text
    assert "cy Y 0 1.6e-14" in text


# ----------------------------------------------------------------------------
# Toggle rate
# ----------------------------------------------------------------------------

def test_swing_read_over_the_last_six_periods():
    wave = cross.read_wave(case("cross_wave_toggle.txt"))
    # 400 mV in the first ten periods, 240 mV in the last six
    assert cross.late_swing_mv(wave, 100e-12) == pytest.approx(240.0, abs=1e-9)
    assert cross.late_swing_mv(wave, 100e-12, late=16) == pytest.approx(400.0, abs=1e-9)


def test_run_short_of_sixteen_periods_fails():
    wave = cross.read_wave(case("cross_wave_toggle_short.txt"))
    with pytest.raises(cross.CrossError, match="before 16 periods"):
        cross.late_swing_mv(wave, 100e-12)


@pytest.mark.parametrize("reached, above, met", [
    (240.01, 239.99, (True, True)),
    (239.99, 200.0, (False, True)),
    (300.0, 240.0, (True, False)),
    (200.0, 250.0, (False, False)),
])
def test_toggle_at_the_rate_and_above_it(reached, above, met):
    results = cross.toggle_results(38.7, 300.0, reached, above)
    assert tuple(item["met"] for item in results) == met
    assert results[0]["value"] == pytest.approx(reached / 3)


def test_toggle_on_the_known_wave():
    wave = cross.read_wave(case("cross_wave_toggle.txt"))
    reached = cross.late_swing_mv(wave, 100e-12)
    assert [item["met"] for item in cross.toggle_results(10.0, 299.9, reached, 200.0)] == [True, True]
    assert [item["met"] for item in cross.toggle_results(10.0, 300.1, reached, 200.0)] == [False, True]


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

HEADER = " time  v(a)  v(a_n)  v(y)  v(y_n)\n"


@pytest.mark.parametrize("text, message", [
    ("", "columns are none"),
    (" time  v(a)  v(y)\n 0 1 1\n 1 1 1\n", "columns are time v\\(a\\) v\\(y\\)"),
    (HEADER + " 0 1 1 1 1\n 1e-12 1 1 x 1\n", "line 3: .* is not a row of numbers"),
    (HEADER + " 0 1 1 1 1\n 1e-12 1 1 1\n", "line 3: 4 columns, not 5"),
    (HEADER + " 0 1 1 1 1\n 0 1 1 1 1\n", "line 3: time 0 does not follow 0"),
    (HEADER + " 0 1 1 1 nan\n 1e-12 1 1 1 1\n", "line 2: .* is not finite"),
    (HEADER + " 0 1 1 1 1\n", "fewer than two time points"),
])
def test_garbled_wave_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(cross.CrossError, match=message):
        cross.read_wave(str(path))


def test_missing_wave_fails(tmp_path):
    with pytest.raises(cross.CrossError, match="no such file"):
        cross.read_wave(str(tmp_path / "wave.txt"))


# ----------------------------------------------------------------------------
# Settled swing
# ----------------------------------------------------------------------------

def test_emitter_resistance_from_the_model_card():
    # RE = 7.13 x (4 / Nx) x vbic_re, vbic_re 1.0 at hbt_typ, TNOM 27 C
    assert cross.emitter_ohm(1, 27) == pytest.approx(28.52)
    assert cross.emitter_ohm(2, 27) == pytest.approx(14.26)
    # XRE -0.42: RE falls as the temperature rises
    assert cross.emitter_ohm(1, 125) < cross.emitter_ohm(1, 25)


def test_load_parts_found_by_their_nets():
    devices = cross.schematic(*cross.BUFFER)
    assert cross.output_parts(devices, "Y") == ("rly", "qly", "rby")
    assert cross.output_parts(devices, "Y_N") == ("rlyn", "qlyn", "rbyn")


def test_swing_against_worked_value():
    """tt, 2.7 V, 25 C, vbe 0.88 V, Y with 11.206 ohm of wire.

    R_L: 260 x 0.78 / 2.012 + 2 x 35 / 2 = 135.80 ohm. r_E: 28.52 ohm x
    (298.15 / 300.15)^-0.42 = 28.60 ohm. Series 175.60 ohm. rhigh: 1360 x 5 /
    0.42 + 2 x 80 / 0.5 = 16510 ohm at 27 C, 16586 ohm at 25 C. I: 1.000 mA
    and the tail bleed (2.7 - 0.88 + 0.05 - 0.88) / 16586 = 0.0597 mA, so
    1.0597 mA. I_bl at the high level: 2.7 - (0.88 + 25.69 mV x ln(0.1119))
    - 0.1119 mA x 175.60 = 1.8566 V over 16586 ohm, 111.9 uA. Swing:
    1.0597 x 175.60 + 25.69 x ln((1.0597 + 0.1119) / 0.1119) = 186.08 +
    60.33 = 246.4 mV.
    """
    swing, terms = cross.swing_hand_mv(2.7, 25, 0.88, 11.206, "Y")
    assert terms["load_ohm"] == pytest.approx(135.80, abs=0.01)
    assert terms["emitter_ohm"] == pytest.approx(28.60, abs=0.01)
    assert terms["tail_ma"] == pytest.approx(1.0597, abs=1e-4)
    assert terms["bleed_ua"] == pytest.approx(111.9, abs=0.1)
    assert swing == pytest.approx(246.4, abs=0.1)


def test_swing_grows_with_the_wire():
    assert cross.swing_hand_mv(2.7, 25, 0.88, 17.7, "Y_N")[0] > cross.swing_hand_mv(2.7, 25, 0.88, 11.2, "Y")[0]


@pytest.mark.parametrize("value, met", [(263.99, True), (264.01, False), (216.01, True), (215.99, False)])
def test_swing_band_just_past(value, met):
    assert cross.in_band("cml_buf_x1_swing_settled", value, 240.0) is met


def test_swing_paired_by_output():
    hands = [(240.0, TERMS), (250.0, TERMS)]
    assert all(item["met"] for item in cross.swing_results([263.0, 274.0], hands))
    assert [item["met"] for item in cross.swing_results([274.0, 263.0], hands)] == [False, True]


TERMS = {"tail_ma": 1.0, "bleed_ua": 80.0, "load_ohm": 120.0, "wire_ohm": 10.0, "emitter_ohm": 28.0}


# ----------------------------------------------------------------------------
# Extracted netlists
# ----------------------------------------------------------------------------

def test_load_wires_of_an_extracted_output():
    # emitter wire 6 ohm, then two 10 ohm wires in parallel and 3 ohm to the pin
    extracted = cross.read_extracted(EXTRACTED)
    assert cross.load_wire_ohm(extracted, "Y") == pytest.approx(14.0)


def test_output_pin_not_reached_fails():
    with pytest.raises(cross.CrossError, match="no wire joins Y_N__label0xt0 to Y_N"):
        cross.load_wire_ohm(cross.read_extracted(EXTRACTED), "Y_N")


def test_two_loads_on_an_output_fail(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(open(EXTRACTED).read().replace("X3 Y__label0xt1 VEE__label0xt2 VEE__label0xt3 rhigh",
                                                   "X3 Y__label0xt1 VEE__label0xt2 VEE__label0xt3 rppd"))
    with pytest.raises(cross.CrossError, match="2 rppd devices on Y"):
        cross.load_wire_ohm(cross.read_extracted(str(path)), "Y")


def test_wire_capacitance_to_other_nets():
    assert cross.wire_farad(cross.read_extracted(EXTRACTED), "VBN") == pytest.approx(3e-15)


def test_garbled_extracted_netlist_fails():
    with pytest.raises(cross.CrossError, match="Rw0 has value '6ohm'"):
        cross.read_extracted(case("cross_extracted_garbled.spice"))


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(cross.CrossError, match="no such file"):
        cross.read_extracted(str(tmp_path / "cml_buf_x1.spice"))


# ----------------------------------------------------------------------------
# Tail, slice and compliance
# ----------------------------------------------------------------------------

def test_tail_is_the_slices_times_the_mirror_ratio():
    # four slices of 4 um / 0.5 um over a 0.8 um / 0.5 um reference, times 50 uA
    assert cross.tail_hand_ma() == pytest.approx(1.0)


@pytest.mark.parametrize("value, met", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_tail_band_just_past(value, met):
    assert cross.in_band("cml_buf_x1_tail", value, 1.0) is met


@pytest.mark.parametrize("cell, message", [("cml_buf_x1", "slice m2 differs in size from m1"),
                                           ("cml_buf_x1_split", "not to one tail node")])
def test_uneven_slices_refused(cell, message):
    with pytest.raises(cross.CrossError, match=message):
        cross.tail_slices("tests/cases/cross_buffer_uneven.spice", cell)


def test_slice_is_the_mirror_ratio_times_the_reference():
    assert cross.slice_hand_ua() == pytest.approx(250.0)


@pytest.mark.parametrize("value, met", [(257.49, True), (257.51, False), (242.51, True), (242.49, False)])
def test_slice_band_of_three_percent(value, met):
    assert cross.in_band("bias_mirror_slice", value, cross.slice_hand_ua()) is met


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


@pytest.mark.parametrize("value, met", [(27.42, True), (27.43, False), (20.28, True), (20.27, False)])
def test_compliance_band_of_fifteen_percent(value, met):
    assert cross.in_band("bias_mirror_compliance", value, 23.85) is met


@pytest.mark.parametrize("values, met", [([1.45, 1.49], False), ([1.49, 1.45], False),
                                         ([1.45, 1.469], True), ([1.469, 1.45], True)])
def test_bias_off_takes_the_greatest_in_either_order(values, met):
    assert cross.in_band("cml_buf_x1_mos_bias_off_tail", cross.greatest(values), 1.44) is met


# ----------------------------------------------------------------------------
# Power-up settling
# ----------------------------------------------------------------------------

def test_oxide_capacitance_from_the_model_card():
    # EPSROXO 3.9 x eps0 / TOXO 2.2404 nm, sg13g2_lv_nmos_toxo 1.0 at mos_tt
    assert cross.oxide_f_per_m2() * 1e3 == pytest.approx(15.413, abs=1e-3)


def test_row_and_reference_read_from_the_bench():
    row, reference, ramp = cross.mirror_bench()
    assert (row, reference, ramp) == (8, pytest.approx(50e-6), pytest.approx(10e-9))


def test_bench_without_a_ramp_fails():
    with pytest.raises(cross.CrossError, match="not a pwl ramp"):
        cross.mirror_bench("tests/cases/cross_bench_garbled.sp")


def test_settle_against_worked_value():
    """Gates: 15.413 fF/um2 x (76.44 x 0.58 + 0.8 x 0.5 + 8 x 4 x 4 x 0.5) um2
    = 15.413 x 108.735 = 1.6759 pF.

    With 0.0904 pF of wires and VBN at 0.85 V: 1.7663 pF x 0.85 V / 50 uA =
    30.03 ns, and 10 ns of ramp.
    """
    settle, terms = cross.settle_hand_ns(0.85, 9.955e-15, 10.712e-15)
    assert terms["gate_pf"] == pytest.approx(1.6759, abs=1e-4)
    assert terms["wire_pf"] == pytest.approx(0.0904, abs=1e-4)
    assert settle == pytest.approx(40.03, abs=0.01)


@pytest.mark.parametrize("value, met", [(43.74, True), (43.76, False), (26.26, True), (26.24, False)])
def test_settle_band_of_a_quarter(value, met):
    assert cross.in_band("bias_mirror_startup", value, 35.0) is met


@pytest.mark.parametrize("values, met", [([31.5, 0.0056], True), ([0.0056, 31.5], False)])
def test_settle_takes_the_power_up_figure_printed_first(values, met):
    terms = {"ramp_ns": 10.0, "gate_pf": 1.38, "row": 8, "oxide_ff_um2": 15.4, "wire_pf": 0.09}
    assert cross.startup_result(values, 35.0, terms, 0.85)["met"] is met


@pytest.mark.parametrize("text, message", [("7.13*(4/nx)*vbic_re", "names vbic_re"),
                                           ("__import__('os')", "not arithmetic"),
                                           ("7.13*(4/", "not arithmetic")])
def test_model_expression_refused(text, message):
    with pytest.raises(cross.CrossError, match=message):
        cross.evaluate(text, {"nx": 1.0})


def test_missing_model_fails():
    with pytest.raises(cross.CrossError, match="has no model nokit_vbic in npn13G2"):
        cross.model_card(cross.HBT_CARD[0], "npn13G2", "nokit_vbic")
    with pytest.raises(cross.CrossError, match="has no section nokit"):
        cross.corner_params("cornerHBT.lib", "nokit")


# ----------------------------------------------------------------------------
# Decoupling
# ----------------------------------------------------------------------------

def test_decap_against_worked_value():
    # 1.5 fF/um2 x 9 x 26.5 um2 + 40 aF/um x 71 um = 357.75 + 2.84 fF
    assert cross.decap_hand_pf() == pytest.approx(0.36059, abs=1e-5)


@pytest.mark.parametrize("value, met", [(0.3786, True), (0.3787, False), (0.3426, True), (0.3425, False)])
def test_decap_band_of_five_percent(value, met):
    assert cross.in_band("lane_tap_decoupling", value, cross.decap_hand_pf()) is met


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_buffer_deck_drives_between_the_replica_levels():
    text = cross.buffer_deck("build/cross/extracted", "tt", 25, 2.7, 0.88, 1e9, 1e-12)
    assert ".options gmin=1e-10" in text
    assert "tran 1e-12 1.6e-08 0 1e-12" in text
    assert text.count(" cml_buf_x1\n") == 3
    assert "+ 0 1.62 2.5e-10 1.62 2.58e-10 1.87" in text
    assert "wrdata wave.txt v(a) v(a_n) v(y) v(y_n)" in text


def test_buffer_deck_runs_the_whole_sixteen_periods():
    # 1.25 times 37.6868 GHz: a stop time written to six digits fell short
    rate = 1.25 * 37.6868
    text = cross.buffer_deck("build/cross/extracted", "tt", 25, 2.7, 0.88, rate * 1e9, 1 / (rate * 1e9) / 200)
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    assert stop >= 16 / (rate * 1e9) * (1 - 1e-8)


def test_replica_operating_point(tmp_path):
    needs_ngspice()
    devices = cross.schematic(*cross.BUFFER)
    output = cross.run_deck(str(tmp_path), cross.replica_deck("tt", 25, 2.7, devices["qa"][1]), "replica")
    assert cross.read_figures(output, ["vbe_v"], "replica")["vbe_v"] == pytest.approx(0.88, abs=0.01)


def test_broken_deck_fails(tmp_path):
    needs_ngspice()
    with pytest.raises(cross.CrossError):
        cross.run_deck(str(tmp_path), "* broken\nxnone a b nosuchmodel\n.control\nop\n.endc\n.end\n", "broken")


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
