# ----------------------------------------------------------------------------
# tests/test_liberty_latch.py
# Latch arcs, constraint searches and latch views
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

from conftest import CASES
from felane.characterise import liberty, verilog

CELL = "hbt_latch"
ORDER = ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBN", "VCC", "VEE"]
TT = liberty.Corner("tt", 2.7, 25, 0.88, "tt")
STEP = 1e-12
END = 700e-12


def flat(points):
    return [value for point in points for value in point]


def times():
    return [index * STEP for index in range(int(round(END / STEP)) + 1)]


def step_wave(level_before, level_after, at):
    return [level_before if moment < at else level_after for moment in times()]


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def test_l0_levels_of_section_3():
    assert liberty.levels(TT, "L0") == pytest.approx({"drive_low": 2.45, "drive_high": 2.7, "zero": 2.52, "one": 2.65})


def test_l2_levels_of_section_3():
    assert liberty.levels(TT, "L2") == pytest.approx({"drive_low": 0.99, "drive_high": 1.49})


def test_l2_has_no_output_bounds():
    with pytest.raises(KeyError):
        liberty.levels(TT, "L2")["zero"]


def test_unknown_level_fails():
    with pytest.raises(liberty.CharacteriseError, match="not L0, L1 or L2"):
        liberty.levels(TT, "L3")


def test_l2_lines_hold_the_drive_levels_and_no_output_group():
    lines = liberty.l2_lines(TT)
    assert "  input_voltage (L2) {" in lines
    assert "    vimin : VCC - 1.76 + 0.05 ;" in lines
    assert "    vimax : VCC - 1.76 + 0.55 ;" in lines
    assert not any("output_voltage" in line for line in lines)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def threshold_step(thresholds, calls=None):
    """A latch that captures at and above each search's threshold."""
    def step(number, candidates):
        if calls is not None:
            calls.append(dict(candidates))
        return {name: value >= thresholds[name] for name, value in candidates.items()}
    return step


def test_search_takes_six_steps_and_returns_the_least_capture():
    calls = []
    found = liberty.search(threshold_step({"setup_rise": 10.3e-12}, calls), ["setup_rise"])
    assert len(calls) == 6
    assert found["setup_rise"] == pytest.approx(11e-12)


@pytest.mark.parametrize("threshold, bound", [(-22.5e-12, -22e-12), (-24.5e-12, None)])
def test_search_just_inside_and_past_the_lower_limit(threshold, bound):
    step = threshold_step({"hold_fall": threshold})
    if bound is None:
        with pytest.raises(liberty.CharacteriseError, match="hold_fall never brackets .* every step captured"):
            liberty.search(step, ["hold_fall"])
    else:
        assert liberty.search(step, ["hold_fall"])["hold_fall"] == pytest.approx(bound)


@pytest.mark.parametrize("threshold, bound", [(38.5e-12, 39e-12), (40.5e-12, None)])
def test_search_just_inside_and_past_the_upper_limit(threshold, bound):
    step = threshold_step({"setup_fall": threshold})
    if bound is None:
        with pytest.raises(liberty.CharacteriseError, match="setup_fall never brackets .* every step missed"):
            liberty.search(step, ["setup_fall"])
    else:
        assert liberty.search(step, ["setup_fall"])["setup_fall"] == pytest.approx(bound)


@pytest.mark.parametrize("threshold, bound", [(-14.5e-12, -14e-12), (-15.5e-12, None)])
def test_width_search_just_inside_and_past_its_low_end(threshold, bound):
    step = threshold_step({"width_rise": threshold})
    if bound is None:
        with pytest.raises(liberty.CharacteriseError, match="never brackets"):
            liberty.search(step, ["width_rise"])
    else:
        assert liberty.search(step, ["width_rise"])["width_rise"] == pytest.approx(bound)


def test_searches_step_together_in_one_run():
    calls = []
    liberty.search(threshold_step({"setup_rise": 3e-12, "hold_rise": -5e-12}, calls), ["setup_rise", "hold_rise"])
    assert all(sorted(call) == ["hold_rise", "setup_rise"] for call in calls) and len(calls) == 6


def test_step_without_a_result_fails():
    with pytest.raises(liberty.CharacteriseError, match="no result for hold_rise"):
        liberty.search(lambda number, candidates: {"setup_rise": True}, ["setup_rise", "hold_rise"])


# ----------------------------------------------------------------------------
# Capture
# ----------------------------------------------------------------------------

CLOSING = 300e-12


@pytest.mark.parametrize("at, kept", [(399e-12, True), (401e-12, False)])
def test_crossing_just_inside_and_past_the_capture_window(at, kept):
    assert liberty.captured(times(), step_wave(2.45, 2.7, at), 2.575, CLOSING, 1) is kept


def test_output_ending_on_the_other_side_is_missed():
    assert liberty.captured(times(), step_wave(2.7, 2.45, 320e-12), 2.575, CLOSING, 1) is False


@pytest.mark.parametrize("back, kept", [(390e-12, True), (410e-12, False)])
def test_glitch_that_returns_inside_and_past_the_window(back, kept):
    wave = [2.45 if 320e-12 <= moment < back else 2.7 for moment in times()]
    assert liberty.captured(times(), wave, 2.575, CLOSING, 1) is kept


def test_held_output_that_never_crosses_is_kept():
    assert liberty.captured(times(), [2.45] * len(times()), 2.575, CLOSING, 0) is True


def test_run_ending_inside_the_window_fails():
    with pytest.raises(liberty.CharacteriseError, match="before the capture window ends"):
        liberty.captured(times(), [2.45] * len(times()), 2.575, 650e-12, 0)


def judged_wave(true, complement, place="setup_rise"):
    return {"time": times(), "v(q_%s)" % place: true, "v(q_n_%s)" % place: complement}


def test_both_outputs_must_hold_the_value():
    true = step_wave(2.45, 2.7, 320e-12)
    assert liberty.judge_copy(CELL, judged_wave(true, step_wave(2.7, 2.45, 320e-12)), "setup_rise", CLOSING, 1)
    assert not liberty.judge_copy(CELL, judged_wave(true, step_wave(2.7, 2.45, 420e-12)), "setup_rise", CLOSING, 1)


# L0 outputs: highest 0 at 2.52 V and lowest 1 at 2.65 V, so a held output may move by under 65 mV
BAND = 0.065


def bump(level, height, start=300e-12, stop=310e-12):
    """A level with a bump between two moments."""
    return [level + height if start <= moment < stop else level for moment in times()]


def held_wave(true, complement, still_true, still_complement, place="hold_fall"):
    wave = judged_wave(true, complement, place)
    wave.update({"v(q_%s_still)" % place: still_true, "v(q_n_%s_still)" % place: still_complement})
    return wave


@pytest.mark.parametrize("dip, kept", [(2.636, True), (2.634, False)])
def test_held_output_just_inside_and_past_its_band(dip, kept):
    true = [dip if 320e-12 <= moment < 340e-12 else 2.7 for moment in times()]
    wave = held_wave(true, [2.45] * len(times()), [2.7] * len(times()), [2.45] * len(times()))
    assert liberty.judge_copy(CELL, wave, "hold_fall", CLOSING, 1, "hold", BAND) is kept


def test_closing_bump_of_the_reference_is_taken_out():
    # both copies see the same 66 mV bump at the closing edge; only the copy's own move counts
    low = bump(2.45, 0.066)
    wave = held_wave([2.7] * len(times()), low, [2.7] * len(times()), low)
    assert liberty.judge_copy(CELL, wave, "hold_fall", CLOSING, 1, "hold", BAND)
    wave = held_wave([2.7] * len(times()), low, [2.7] * len(times()), [2.45] * len(times()))
    assert not liberty.judge_copy(CELL, wave, "hold_fall", CLOSING, 1, "hold", BAND)


def test_hold_glitch_that_returns_is_a_miss():
    # the capture rule would keep it; a held output must stand
    true = [2.45 if 320e-12 <= moment < 340e-12 else 2.7 for moment in times()]
    complement = [2.7 if 320e-12 <= moment < 340e-12 else 2.45 for moment in times()]
    wave = held_wave(true, complement, [2.7] * len(times()), [2.45] * len(times()))
    assert liberty.judge_copy(CELL, wave, "hold_fall", CLOSING, 1, "setup")
    assert not liberty.judge_copy(CELL, wave, "hold_fall", CLOSING, 1, "hold", BAND)


def test_hold_glitch_on_the_complement_alone_is_a_miss():
    wave = held_wave([2.7] * len(times()), bump(2.45, 0.07, 320e-12, 340e-12),
                     [2.7] * len(times()), [2.45] * len(times()))
    assert not liberty.judge_copy(CELL, wave, "hold_fall", CLOSING, 1, "hold", BAND)


def test_hold_copy_storing_the_other_value_is_a_miss():
    wave = held_wave([2.45] * len(times()), [2.7] * len(times()), [2.45] * len(times()), [2.7] * len(times()))
    assert not liberty.judge_copy(CELL, wave, "hold_fall", CLOSING, 1, "hold", BAND)


def test_hold_copy_without_a_band_fails():
    wave = held_wave([2.7] * len(times()), [2.45] * len(times()), [2.7] * len(times()), [2.45] * len(times()))
    with pytest.raises(liberty.CharacteriseError, match="needs a band"):
        liberty.judge_copy(CELL, wave, "hold_fall", CLOSING, 1, "hold")


def test_hold_copy_without_its_reference_fails():
    wave = judged_wave([2.7] * len(times()), [2.45] * len(times()), "hold_fall")
    with pytest.raises(liberty.CharacteriseError, match="no reference copy hold_fall_still"):
        liberty.judge_copy(CELL, wave, "hold_fall", CLOSING, 1, "hold", BAND)


def test_hold_copies_come_with_a_still_reference():
    copies, closing = liberty.constraint_copies(CELL, TT, {"hold_rise": 4e-12, "setup_rise": 4e-12})
    names = [name for name, _, _ in copies]
    assert sorted(names) == ["hold_rise", "hold_rise_still", "setup_rise"]
    still = dict((name, waves) for name, waves, _ in copies)["hold_rise_still"]
    assert len(still["D"]) == 1


def test_outputs_that_start_together_fail():
    with pytest.raises(liberty.CharacteriseError, match="start 0.05 V apart"):
        liberty.judge_copy(CELL, judged_wave([2.6] * len(times()), [2.65] * len(times())), "setup_rise", CLOSING, 1)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_pulse_narrower_than_its_ramp_peaks_short_of_high():
    # 12 ps slew: a 20 ps ramp, so a 10 ps pulse peaks at three quarters of the swing
    assert flat(liberty.pulse_points(300e-12, 10e-12, 12e-12, 1.0, 2.0)) == pytest.approx(
        flat([(290e-12, 1.0), (305e-12, 1.75), (320e-12, 1.0)]))
    assert flat(liberty.pulse_points(300e-12, 30e-12, 12e-12, 1.0, 2.0)) == pytest.approx(
        flat([(290e-12, 1.0), (310e-12, 2.0), (320e-12, 2.0), (340e-12, 1.0)]))


def constraint_deck(candidates):
    copies, closing = liberty.constraint_copies(CELL, TT, candidates)
    text, save = liberty.latch_deck("constraints", CELL, TT, "extracted", ORDER, copies, 700e-12, 2e-12)
    return text, save, closing


def test_setup_copy_moves_data_before_the_closing_edge():
    text, _, closing = constraint_deck({"setup_rise": 10e-12})
    assert closing == {"setup_rise": 300e-12}
    assert "vd_setup_rise sd_setup_rise 0 pwl(0 2.45 2.8e-10 2.45 3e-10 2.7)" in text
    assert "vck_setup_rise sck_setup_rise 0 pwl(0 1.87 2.9e-10 1.87 3.1e-10 1.62)" in text
    assert "vck_n_setup_rise sck_n_setup_rise 0 pwl(0 1.62 2.9e-10 1.62 3.1e-10 1.87)" in text


def test_width_copy_closes_at_the_end_of_its_pulse():
    text, _, closing = constraint_deck({"width_fall": 30e-12})
    assert closing == {"width_fall": pytest.approx(330e-12)}
    assert text.count(" hbt_latch\n") == 1 and text.count(" bias_mirror\n") == 1


def test_data_edge_at_the_run_start_fails():
    with pytest.raises(liberty.CharacteriseError, match="does not start at 0 and run forward"):
        constraint_deck({"setup_rise": 300e-12})


def test_grid_copies_from_another_pin_fail():
    with pytest.raises(liberty.CharacteriseError, match="no arcs from VBN"):
        liberty.latch_arcs_copies(CELL, TT, 12e-12, liberty.LOADS, "VBN")


def test_clock_copies_store_then_open():
    copies, start = liberty.latch_arcs_copies(CELL, TT, 12e-12, liberty.LOADS, "CK")
    assert start == liberty.OPEN_AT and len(copies) == 6
    place, waves, load = copies[0]
    assert flat(waves["CK"]) == pytest.approx(flat([(0, 1.87), (90e-12, 1.87), (110e-12, 1.62), (300e-12, 1.62),
                                                     (320e-12, 1.87)]))
    assert waves["D"][0] == (0, 2.45) and waves["D"][-1] == (pytest.approx(210e-12), 2.7)


def test_clock_edge_measured_against_a_falling_complement():
    moments = times()
    drive = [1.62 if moment < 300e-12 else 1.87 if moment > 320e-12 else 1.62 + 0.25 * (moment - 300e-12) / 20e-12
             for moment in moments]
    output = [2.7 if moment < 315e-12 else 2.45 for moment in moments]
    found = liberty.edge(moments, drive, output, 300e-12, True, (1.62, 1.87), False)
    assert found.delay == pytest.approx(5e-12, abs=1.01e-12)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def fake_ngspice(status, output, wave=None):
    def run(folder, deck):
        if wave is not None:
            with open(os.path.join(folder, "wave.txt"), "w") as handle:
                handle.write(wave)
        return status, output
    return run


def candidates():
    return {"setup_rise": 8e-12, "hold_fall": 8e-12}


def test_constraint_run_with_an_error_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "run_ngspice", fake_ngspice(0, "Error: no such model npn13G2\n"))
    with pytest.raises(liberty.CharacteriseError, match="ngspice reports"):
        liberty.constraint_run(CELL, TT, "extracted", ORDER, candidates(), str(tmp_path))


def test_constraint_run_without_a_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "run_ngspice", fake_ngspice(0, "ngspice-45 done\n"))
    with pytest.raises(liberty.CharacteriseError, match="no such file"):
        liberty.constraint_run(CELL, TT, "extracted", ORDER, candidates(), str(tmp_path))


def test_constraint_run_with_a_garbled_wave_fails(tmp_path, monkeypatch):
    with open(os.path.join(CASES, "liberty_latch_wave_garbled.txt")) as handle:
        wave = handle.read()
    monkeypatch.setattr(liberty, "run_ngspice", fake_ngspice(0, "ngspice-45 done\n", wave))
    with pytest.raises(liberty.CharacteriseError, match="not finite|columns are"):
        liberty.constraint_run(CELL, TT, "extracted", ORDER, candidates(), str(tmp_path))


def test_search_stops_at_a_failed_step(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "run_ngspice", fake_ngspice(1, "ngspice-45 done\n"))
    with pytest.raises(liberty.CharacteriseError, match="step0: ngspice exited with 1"):
        liberty.constraints_run(CELL, TT, "extracted", ORDER, str(tmp_path))


# ----------------------------------------------------------------------------
# Liberty and Verilog
# ----------------------------------------------------------------------------

def latch_view(constraints=None):
    edge = liberty.Edge(5e-12, 10e-12, 0, 0)
    arcs = {(related, output, rising): [[edge] * 3] * 3
            for related in ("CK", "D") for output in ("Q", "Q_N") for rising in (True, False)}
    found = {"setup_rise": 4e-12, "setup_fall": 5e-12, "hold_rise": 1e-12, "hold_fall": 2e-12,
             "width_rise": 9e-12, "width_fall": 10e-12}
    found.update(constraints or {})
    return {"cell": CELL, "area": 522.5472, "order": ORDER, "bias_cap": 65e-15, "slews": liberty.SLEWS,
            "loads": liberty.LOADS, "arcs": arcs, "leakage": {"high": 3.1e-3, "low": 3.0e-3},
            "caps": {"D": 6e-15, "D_N": 6e-15, "CK": 7e-15, "CK_N": 7e-15}, "constraints": found}


def written(tmp_path, view, corner=TT):
    path = tmp_path / ("felane_%s.lib" % corner.name)
    path.write_text(liberty.library_text(corner, [view]))
    return str(path)


def test_latch_cell_reads_back_with_its_groups(tmp_path):
    library = liberty.read_library(written(tmp_path, latch_view()))
    (cell,) = liberty.members(library, "cell")
    (latch,) = liberty.members(cell, "latch")
    assert latch.args == ["IQ", "IQN"] and latch.attributes == {"enable": "CK", "data_in": "D"}
    pins = {pin.args[0]: pin for pin in liberty.members(cell, "pin")}
    assert pins["Q"].attributes["function"] == "IQ" and pins["Q_N"].attributes["function"] == "IQN"
    kinds = {(pin, timing.attributes.get("timing_type"), timing.attributes.get("timing_sense"))
             for pin in pins for timing in liberty.members(pins[pin], "timing")}
    assert kinds == {("D", "setup_falling", None), ("D", "hold_falling", None), ("CK", "min_pulse_width", None),
                     ("Q", "rising_edge", None), ("Q", "combinational", "positive_unate"),
                     ("Q_N", "rising_edge", None), ("Q_N", "combinational", "negative_unate")}
    assert pins["D"].attributes["input_voltage"] == "L0" and pins["CK"].attributes["input_voltage"] == "L1"
    (l0,) = [group for group in liberty.members(library, "input_voltage") if group.args == ["L0"]]
    assert l0.attributes == {"vil": "VCC - 0.18", "vih": "VCC - 0.05", "vimin": "VCC - 0.25", "vimax": "VCC"}


@pytest.mark.parametrize("widths", [(9e-12, 10e-12), (10e-12, 9e-12)])
def test_pulse_width_is_the_greater_of_either_value_in_either_order(tmp_path, widths):
    view = latch_view({"width_rise": widths[0], "width_fall": widths[1]})
    text = "\n".join(liberty.latch_cell_lines(view))
    assert 'values ("10.0000");' in text and 'values ("9.0000");' not in text


@pytest.mark.parametrize("widths, written", [((-1e-12, -2e-12), "0.0000"), ((-1e-12, 1e-12), "1.0000")])
def test_pulse_width_under_zero_is_written_as_zero(widths, written):
    view = latch_view({"width_rise": widths[0], "width_fall": widths[1]})
    text = "\n".join(liberty.latch_cell_lines(view))
    block = text[text.index("min_pulse_width"):]
    assert 'values ("%s");' % written in block[:block.index("}")]


def three_corners(tmp_path, change=None):
    paths = []
    for name, scale in (("fast", 0.8), ("tt", 1.0), ("slow", 1.3)):
        view = latch_view({key: value * scale for key, value in latch_view()["constraints"].items()})
        if change and name in change:
            view["constraints"].update(change[name])
        paths.append(written(tmp_path, view, liberty.Corner(name, 2.7, 25, 0.88, name)))
    return paths


def test_verilog_latch_with_checks_from_the_liberty(tmp_path):
    paths = three_corners(tmp_path)
    text = verilog.module_text(CELL, verilog.read_views(paths), "tt", [os.path.basename(path) for path in paths])
    assert "  // Q unknown until CK has first been high\n  always @(CK or D)\n    if (CK)\n      IQ <= D;\n" in text
    assert "initial" not in text
    assert "    (posedge CK => (Q +: D)) = (5.000:5.000:5.000, 5.000:5.000:5.000);" in text
    assert "    (posedge CK => (Q_N -: D)) = " in text
    assert "    (D => Q_N) = " in text
    assert "    $setup(D, negedge CK, 4.000:5.000:6.500);" in text
    assert "    $hold(negedge CK, D, 1.600:2.000:2.600);" in text
    assert "    $width(posedge CK, 8.000:10.000:13.000);" in text


def test_verilog_latch_without_an_output_of_its_stored_value_fails(tmp_path):
    paths = three_corners(tmp_path)
    views = verilog.read_views(paths)
    for cells in views.values():
        pins, arcs, latch = cells[CELL]
        cells[CELL] = ([(name, direction, "IQN" if name == "Q" else function)
                        for name, direction, function in pins], arcs, latch)
    with pytest.raises(liberty.CharacteriseError, match="cell hbt_latch has 0 outputs of its stored value"):
        verilog.module_text(CELL, views, "tt", ["felane_tt.lib"])


@pytest.mark.parametrize("setup", [(4e-12, 6e-12), (6e-12, 4e-12)])
def test_verilog_setup_is_the_greater_edge_in_either_order(tmp_path, setup):
    change = {"tt": {"setup_rise": setup[0], "setup_fall": setup[1]}}
    paths = three_corners(tmp_path, change)
    text = verilog.module_text(CELL, verilog.read_views(paths), "tt", ["felane_tt.lib"])
    assert "$setup(D, negedge CK, 4.000:6.000:6.500);" in text


def test_verilog_model_compiles(tmp_path):
    paths = three_corners(tmp_path)
    model = tmp_path / "hbt_latch.v"
    model.write_text(verilog.module_text(CELL, verilog.read_views(paths), "tt", ["felane_tt.lib"]))
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    result = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "a.out"), str(model)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_latch_without_hold_fails(tmp_path):
    path = written(tmp_path, latch_view())
    text = open(path).read().replace("timing_type : hold_falling", "timing_type : setup_falling")
    open(path, "w").write(text)
    with pytest.raises(liberty.CharacteriseError, match="setup_falling of D is given twice"):
        verilog.read_views([path])


def test_constraint_of_two_values_fails(tmp_path):
    path = written(tmp_path, latch_view())
    text = open(path).read().replace('values ("10.0000");', 'values ("10.0000, 11.0000");')
    open(path, "w").write(text)
    with pytest.raises(liberty.CharacteriseError, match="constraint rise_constraint is not one number"):
        verilog.read_views([path])


def test_unknown_corner_fails(capsys):
    from conftest import ROOT
    status = liberty.main(["--extracted", "x", "--limits", os.path.join(ROOT, "signoff", "felane.limits.toml"),
                           "--lef", "x", "--cells", CELL, "--work", "x", "--out", "x", "--corners", "nokit"])
    assert status == 1 and "has no corner nokit" in capsys.readouterr().err


def test_pulse_of_negative_width_peaks_under_half():
    # 12 ps slew: a 20 ps ramp, so a -4 ps pulse peaks at 40% of the swing
    points = liberty.pulse_points(300e-12, -4e-12, 12e-12, 1.0, 2.0)
    assert max(value for _, value in points) == pytest.approx(1.4)
