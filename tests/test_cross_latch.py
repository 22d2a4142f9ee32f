# ----------------------------------------------------------------------------
# tests/test_cross_latch.py
# Divide-by-two toggle rate and the clock pulse width of hbt_latch
# ----------------------------------------------------------------------------

import os

import numpy
import pytest

from conftest import CASES, ROOT
from felane.characterise import cross

VALUES = os.path.join(CASES, "cross_values.csv")
LIMITS = os.path.join(ROOT, "signoff", "felane.limits.toml")

# Differential CK opens at 0.754 and 1.754 ns, the middle of each 8 ps edge
CLOCK = [(0.0, 1.0), (0.25e-9, 1.0), (0.258e-9, -1.0), (0.75e-9, -1.0), (0.758e-9, 1.0), (1.25e-9, 1.0),
         (1.258e-9, -1.0), (1.75e-9, -1.0), (1.758e-9, 1.0), (2.0e-9, 1.0)]


def output(fall, rise, span=10e-12):
    """Q - Q_N falling through zero at fall and rising at rise, in s."""
    return [(0.0, 1.0), (fall - span / 2, 1.0), (fall + span / 2, -1.0), (rise - span / 2, -1.0),
            (rise + span / 2, 1.0), (2.0e-9, 1.0)]


def wave(qa, qb, clock=CLOCK):
    """A wave of the latch deck's columns from piecewise-linear differences."""
    shapes = {"ck": clock, "qa": qa, "qb": qb}
    times = sorted({time for shape in shapes.values() for time, _ in shape})
    found = {"time": times}
    for name, shape in shapes.items():
        difference = numpy.interp(times, [time for time, _ in shape], [value for _, value in shape])
        found["v(%s)" % name] = list(0.5 + difference / 2)
        found["v(%s_n)" % name] = list(0.5 - difference / 2)
    return found


# ----------------------------------------------------------------------------
# CK to Q
# ----------------------------------------------------------------------------

def test_delays_of_a_known_wave():
    delays = cross.latch_delays_ps(wave(output(0.760e-9, 1.7605e-9), output(0.762e-9, 1.7615e-9)))
    assert delays["qa"] == pytest.approx([6.0, 6.5], abs=1e-6)
    assert delays["qb"] == pytest.approx([8.0, 7.5], abs=1e-6)


def test_output_that_never_moves_fails():
    with pytest.raises(cross.CrossError, match="no falling zero crossing"):
        cross.latch_delays_ps(wave([(0.0, 1.0), (2.0e-9, 1.0)], output(0.762e-9, 1.7615e-9)))


def test_output_that_moves_the_wrong_way_fails():
    # rising at the first opening and falling at the second
    backwards = [(0.0, -1.0), (0.755e-9, -1.0), (0.765e-9, 1.0), (1.755e-9, 1.0), (1.765e-9, -1.0), (2.0e-9, -1.0)]
    with pytest.raises(cross.CrossError, match="after CK has closed"):
        cross.latch_delays_ps(wave(backwards, output(0.762e-9, 1.7615e-9)))


@pytest.mark.parametrize("fall, met", [(1.2539e-9, True), (1.2541e-9, False)])
def test_output_just_inside_and_past_the_open_phase(fall, met):
    # 500 ps after the crossing of CK at 0.754 ns
    shape = output(fall, 1.7605e-9, span=1e-12)
    if met:
        assert cross.latch_delays_ps(wave(shape, shape))["qa"][0] == pytest.approx((fall - 0.754e-9) * 1e12)
    else:
        with pytest.raises(cross.CrossError, match="after CK has closed"):
            cross.latch_delays_ps(wave(shape, shape))


def test_clock_that_never_opens_fails():
    closed = [(0.0, 1.0), (0.25e-9, 1.0), (0.258e-9, -1.0), (2.0e-9, -1.0)]
    with pytest.raises(cross.CrossError, match="no rising zero crossing"):
        cross.latch_delays_ps(wave(output(0.760e-9, 1.7605e-9), output(0.762e-9, 1.7615e-9), clock=closed))


def test_garbled_latch_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time " + " ".join(cross.LATCH_WAVE) + "\n 0 1 0 1 0 1 0\n 1e-12 1 0 1 0 x 0\n")
    with pytest.raises(cross.CrossError, match="not a row of numbers"):
        cross.read_wave(str(path), cross.LATCH_WAVE)


def test_buffer_wave_is_not_a_latch_wave():
    with pytest.raises(cross.CrossError, match="columns are"):
        cross.read_wave(os.path.join(CASES, "cross_wave_delay.txt"), cross.LATCH_WAVE)


# ----------------------------------------------------------------------------
# Hand calculation and band
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delays", [{"qa": [6.0, 6.5], "qb": [8.0, 7.5]}, {"qa": [8.0, 7.5], "qb": [6.0, 6.5]},
                                    {"qa": [6.5, 6.0], "qb": [7.5, 8.0]}])
def test_hand_takes_the_greatest_delay_in_any_order(delays):
    hand, worst = cross.latch_hand_ghz(delays)
    assert worst == 8.0
    assert hand == pytest.approx(62.5)


@pytest.mark.parametrize("delays", [{"qa": [6.0, 0.0], "qb": [8.0, 7.5]}, {"qa": [6.0, 6.5], "qb": [-8.0, 7.5]},
                                    {"qa": [], "qb": []}])
def test_hand_refuses_delays_that_are_not_positive(delays):
    with pytest.raises(cross.CrossError, match="not all positive"):
        cross.latch_hand_ghz(delays)


@pytest.mark.parametrize("value, met", [(44.999, False), (45.001, True), (79.999, True), (80.001, False)])
def test_band_just_past_a_third_either_way(value, met):
    # 60 GHz against 45 to 80 GHz
    assert cross.latch_result(value, 60.0, 8.333)["met"] is met


@pytest.mark.parametrize("value, hand", [(30.0, 60.0), (120.0, 60.0), (60.0, 30.0), (60.0, 120.0), (0.0, 60.0)])
def test_band_catches_a_factor_of_two_and_a_loop_that_never_divides(value, hand):
    assert not cross.latch_result(value, hand, 1e3 / (2 * hand))["met"]


def test_result_names_the_check_and_its_terms():
    item = cross.latch_result(60.0, 62.5, 8.0)
    assert item["name"] == "hbt_latch_toggle" and item["met"]
    assert "t_CKQ 8.000 ps" in item["rule"] and "46.9 to 83.3 GHz" in item["rule"]


# ----------------------------------------------------------------------------
# Signoff's figure
# ----------------------------------------------------------------------------

def test_toggle_rate_read_from_the_values():
    assert cross.read_values(VALUES)[("hbt_latch_toggle", "tt")] == [60.0]


def test_missing_toggle_rate_stops_the_check(tmp_path):
    values = tmp_path / "values.csv"
    lines = open(VALUES).read().splitlines()
    values.write_text("\n".join(line for line in lines if not line.startswith("hbt_latch_toggle")) + "\n")
    with pytest.raises(cross.CrossError, match="no value of row hbt_latch_toggle at tt"):
        cross.latch_toggle(str(values), str(tmp_path), LIMITS, str(tmp_path / "work"))
    with pytest.raises(cross.CrossError, match="hbt_latch_toggle"):
        cross.run_checks(str(values), str(tmp_path), LIMITS, str(tmp_path / "work"))


def test_two_toggle_rates_stop_the_check(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(open(VALUES).read() + "hbt_latch_toggle,tt,70,GHz,layout\n")
    with pytest.raises(cross.CrossError, match="2 values of row hbt_latch_toggle at tt, not 1"):
        cross.latch_toggle(str(values), str(tmp_path), LIMITS, str(tmp_path / "work"))


def test_garbled_toggle_rate_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(open(VALUES).read().replace("hbt_latch_toggle,tt,60,", "hbt_latch_toggle,tt,60GHz,"))
    with pytest.raises(cross.CrossError, match="'60GHz' is not a number"):
        cross.latch_toggle(str(values), str(tmp_path), LIMITS, str(tmp_path / "work"))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck():
    return cross.latch_deck("build/cross/extracted", "tt", 25, 2.7, 0.88)


def test_deck_loads_each_latch_as_in_the_loop():
    lines = deck().splitlines()
    assert "xqa D D_N CK CK_N QA QA_N VBN VCC 0 hbt_latch" in lines
    assert "xqb D D_N CK CK_N QB QB_N VBN VCC 0 hbt_latch" in lines
    assert [line for line in lines if line.startswith("xqa") and " QA QA_N CK_N CK " in line] == [
        "xqa1 QA QA_N CK_N CK QA1 QA1_N VBN VCC 0 hbt_latch"]
    assert len([line for line in lines if line.startswith("xqb") and " QB QB_N CK_N CK " in line]) == 2


def test_deck_guesses_vbn_and_opens_from_the_operating_point():
    text = deck()
    assert ".nodeset v(VBN)=0.85" in text
    # CK high at L1 and D high at L0 at the operating point
    assert "vck CK 0 pwl(\n+ 0 1.87 2.5e-10 1.87 2.58e-10 1.62 7.5e-10 1.62 7.58e-10 1.87" in text
    assert "vd D 0 pwl(\n+ 0 2.7 5e-10 2.7 5.08e-10 2.45 1.5e-09 2.45 1.508e-09 2.7" in text
    assert "tran 1e-12 2e-09 0 1e-12" in text
    assert "wrdata wave.txt v(ck) v(ck_n) v(qa) v(qa_n) v(qb) v(qb_n)" in text


def test_qcml_deck_drives_d_at_l1_and_ck_at_l2():
    text = cross.latch_deck("build/cross/extracted", "tt", 25, 2.7, 0.88, "qcml_latch")
    assert "xqa D D_N CK CK_N QA QA_N VBN VCC 0 qcml_latch" in text.splitlines()
    # CK high at L2, 2.7 - 1.76 + 0.55, and D high at L1, 2.7 - 0.88 + 0.05
    assert "vck CK 0 pwl(\n+ 0 1.49 2.5e-10 1.49 2.58e-10 0.99 7.5e-10 0.99 7.58e-10 1.49" in text
    assert "vd D 0 pwl(\n+ 0 1.87 5e-10 1.87 5.08e-10 1.62 1.5e-09 1.62 1.508e-09 1.87" in text
    assert "qcml_latch.spice" in text and "hbt_latch.spice" not in text


def test_latch_without_levels_fails():
    with pytest.raises(cross.CrossError, match="no drive levels for latch nolatch"):
        cross.latch_deck("build/cross/extracted", "tt", 25, 2.7, 0.88, "nolatch")


@pytest.mark.parametrize("value, met", [(80.0, True), (60.0 / (4 / 3) - 0.1, False)])
def test_qcml_toggle_band(value, met):
    item = cross.latch_result(value, 60.0, 8.333, "qcml_latch")
    assert item["name"] == "qcml_latch_toggle" and item["met"] is met


# ----------------------------------------------------------------------------
# Pulse width
# ----------------------------------------------------------------------------

def pulse_wave(stored, standing):
    """End values of the two copies: Q_N - Q of the wider pulse, Q - Q_N of the low one."""
    return {"time": [0.0, 1e-9], "v(qw)": [2.7, 2.7 - stored], "v(qw_n)": [2.45, 2.7],
            "v(qs)": [2.7, 2.7], "v(qs_n)": [2.45, 2.7 - standing]}


@pytest.mark.parametrize("stored, met", [(0.101, True), (0.099, False)])
def test_wider_pulse_just_inside_and_short_of_storing(stored, met):
    first, second = cross.pulse_results(pulse_wave(stored, 0.25), 0.0)
    assert first["met"] is met and second["met"]


@pytest.mark.parametrize("standing, met", [(0.101, True), (0.099, False)])
def test_low_pulse_just_inside_and_short_of_leaving_the_one(standing, met):
    first, second = cross.pulse_results(pulse_wave(0.25, standing), 0.0)
    assert first["met"] and second["met"] is met


@pytest.mark.parametrize("width", [4e-12, 30e-12])
def test_clock_pulse_crosses_half_width_apart(width):
    points = cross.clock_pulse(1e-9, width, 1.0, 2.0)
    times = [moment for moment, _ in points]
    values = [value for _, value in points]
    rising = numpy.interp(1.5, values[:2], times[:2])
    falling = numpy.interp(1.5, values[-1:-3:-1], times[-1:-3:-1])
    assert falling - rising == pytest.approx(width)


def test_low_clock_pulse_peaks_at_forty_percent():
    ramp = cross.PULSE_SLEW / 0.6
    points = cross.clock_pulse(1e-9, (2 * cross.PULSE_LOW - 1) * ramp, 1.0, 2.0)
    assert max(value for _, value in points) == pytest.approx(1.4)


def test_liberty_width_of_the_committed_tt_file():
    assert cross.liberty_width_ps("lib/felane_tt.lib") >= 0


def test_liberty_without_a_pulse_width_fails(tmp_path):
    path = tmp_path / "felane_tt.lib"
    with open(os.path.join(ROOT, "lib", "felane_tt.lib")) as handle:
        path.write_text(handle.read().replace("min_pulse_width", "min_period"))
    with pytest.raises(cross.CrossError, match="no min_pulse_width"):
        cross.liberty_width_ps(str(path))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(cross.CrossError):
        cross.liberty_width_ps(str(tmp_path / "nofile.lib"))


def test_garbled_pulse_width_fails(tmp_path):
    path = tmp_path / "felane_tt.lib"
    with open(os.path.join(ROOT, "lib", "felane_tt.lib")) as handle:
        text = handle.read()
    at = text.index("min_pulse_width")
    start = text.index('values ("', at)
    end = text.index('")', start)
    path.write_text(text[:start] + 'values ("0.0000, 1.0000' + text[end:])
    with pytest.raises(cross.CrossError, match="not one number"):
        cross.liberty_width_ps(str(path))


# ----------------------------------------------------------------------------
# Power-up with the clock low
# ----------------------------------------------------------------------------

def test_powerup_deck_ramps_supply_and_reference_and_holds_ck_low():
    lines = cross.powerup_deck("build/cross/extracted", "tt", 25, 2.7, 0.88).splitlines()
    assert "vcc VCC 0 pwl(0 0 1e-09 2.7)" in lines
    assert "iref VCC VBN pwl(0 0 1e-09 5e-05)" in lines
    # D high and D_N low at L0, CK low and CK_N high at L1, all from VCC
    assert "bd D 0 V = max(v(VCC) - 0, 0)" in lines
    assert "bdn D_N 0 V = max(v(VCC) - 0.25, 0)" in lines
    assert "bck CK 0 V = max(v(VCC) - 1.08, 0)" in lines
    assert "bckn CK_N 0 V = max(v(VCC) - 0.83, 0)" in lines
    assert "xdut D D_N CK CK_N Q Q_N VBN VCC 0 hbt_latch" in lines
    assert not [line for line in lines if line.startswith((".nodeset", ".ic"))]


def test_powerup_deck_of_a_latch_without_levels_fails():
    with pytest.raises(cross.CrossError, match="no drive levels for latch nolatch"):
        cross.powerup_deck("build/cross/extracted", "tt", 25, 2.7, 0.88, "nolatch")


@pytest.mark.parametrize("state, reached", [(50.0, "Q = 1"), (49.9, "no state"), (-49.9, "no state"),
                                            (-50.0, "Q = 0")])
def test_powerup_state_just_either_side_of_a_decision(monkeypatch, tmp_path, state, reached):
    monkeypatch.setattr(cross, "run_deck", lambda folder, text, where: "state_mv = %g\n" % state)
    line = cross.powerup_line("x", LIMITS, str(tmp_path))
    assert line.endswith(reached) and ("%+.1f mV" % state) in line


def test_garbled_powerup_output_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cross, "run_deck", lambda folder, text, where: "state_mv = about zero\n")
    with pytest.raises(cross.CrossError):
        cross.powerup_line("x", LIMITS, str(tmp_path))
