# ----------------------------------------------------------------------------
# tests/test_buffer_ring.py
# cml_buf_x2 ring, fanout delays and output wiring
# ----------------------------------------------------------------------------

import os
import re
import shutil

import pytest

from conftest import CASES, ROOT
from felane.study import buffer_ring as ring

LIMITS = os.path.join(ROOT, "signoff", "felane.limits.toml")
EXTRACTED = os.path.join(CASES, "buffer_ring_extracted.spice")
SCHEMATICS = os.path.join(ROOT, "cells")
FANOUT_NAMES = ["cml_buf_x2_fo4_rise_ps", "cml_buf_x2_fo4_fall_ps", "cml_buf_x1_fo2_rise_ps", "cml_buf_x1_fo2_fall_ps"]


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def scaled(wave, factor):
    """Every column moved about 1.75 V by a factor."""
    return {name: values if name == "time" else [1.75 + (value - 1.75) * factor for value in values]
            for name, values in wave.items()}


# ----------------------------------------------------------------------------
# Ring decks
# ----------------------------------------------------------------------------

def test_ring_is_crossed_and_started_from_one_state():
    deck = ring.ring_deck(SCHEMATICS, "tt", 25, 2.7, 0.88)
    stages = [line.split() for line in deck.splitlines() if re.match(r"x\d ", line)]
    assert [words[1:5] for words in stages] == [["N4_N", "N4", "N1", "N1_N"], ["N1", "N1_N", "N2", "N2_N"],
                                                ["N2", "N2_N", "N3", "N3_N"], ["N3", "N3_N", "N4", "N4_N"]]
    assert all(words[-1] == "cml_buf_x2" for words in stages)
    assert ".ic v(N1)=1.8700 v(N1_N)=1.6200 v(N2)=1.8700" in deck
    assert "iref VCC VBN 5e-05" in deck and "xbias VBN VCC 0 bias_mirror" in deck


def test_every_deck_steps_at_1_ps_or_less_with_gmin():
    for deck in (ring.ring_deck(SCHEMATICS, "slow", 125, 2.565, 0.82), ring.fanout_deck(SCHEMATICS, "slow", 125, 2.565),
                 ring.chain_deck(SCHEMATICS, "tt", 25, 2.7)):
        runs = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
        assert len(runs) == 1
        assert float(runs[0][1]) <= 1e-12 and float(runs[0][4]) <= 1e-12
        assert ".options gmin=1e-10" in deck
        assert "mos_ss" in deck or "mos_tt" in deck


def test_ring_and_chain_share_no_measurement_line():
    ring_deck = ring.ring_deck(SCHEMATICS, "tt", 25, 2.7, 0.88)
    chain_deck = ring.chain_deck(SCHEMATICS, "tt", 25, 2.7)
    assert "meas " not in ring_deck and "wrdata" not in chain_deck
    assert "wrdata wave.txt v(n1) v(n1_n)" in ring_deck


def test_fanout_deck_loads_and_biases():
    deck = ring.fanout_deck(SCHEMATICS, "tt", 25, 2.7)
    loads = [line.split() for line in deck.splitlines() if line.startswith("xload_")]
    assert sum(words[1] == "Y_cml_buf_x2_fo4" for words in loads) == 4
    assert sum(words[1] == "Y_cml_buf_x1_fo2" for words in loads) == 2
    assert all(words[-1] == "cml_buf_x1" for words in loads)
    assert "xdut_cml_buf_x2_fo4 A A_N" in deck and "xdut_cml_buf_x1_fo2 A A_N" in deck
    assert deck.count(" bias_mirror\n") == 2 and deck.count("xrep VCC VCC rep 0 npn13G2") == 1
    assert "vsq sq 0 pulse(0 1 0 8e-12 8e-12 4.92e-10 1e-09)" in deck


def test_chain_reads_its_middle_stage():
    deck = ring.chain_deck(SCHEMATICS, "tt", 25, 2.7)
    assert "x5 C4 C4_N C5 C5_N VBN VCC 0 cml_buf_x2" in deck
    assert "let chain_3_in = v(c2) - v(c2_n)" in deck and "let chain_3_out = v(c3) - v(c3_n)" in deck


# ----------------------------------------------------------------------------
# Ring figures
# ----------------------------------------------------------------------------

def test_ring_figures_of_a_known_wave():
    # 40 ps triangles of 0.28 V on every output
    figures = ring.ring_figures(ring.read_ring_wave(case("buffer_ring_wave.txt")), start=0.0, periods=4)
    assert figures["period_ps"] == pytest.approx(40.0)
    assert figures["stage_ps"] == pytest.approx(5.0)
    assert figures["swing_mv"] == pytest.approx(280.0)


def test_ring_needs_every_counted_period():
    wave = ring.read_ring_wave(case("buffer_ring_wave.txt"))
    assert ring.ring_figures(wave, start=0.0, periods=5)["period_ps"] == pytest.approx(40.0)
    with pytest.raises(ring.StudyError, match="6 rising crossings .* not 7"):
        ring.ring_figures(wave, start=0.0, periods=6)


def test_still_ring_fails():
    with pytest.raises(ring.StudyError, match="does not oscillate"):
        ring.ring_figures(ring.read_ring_wave(case("buffer_ring_wave_still.txt")), start=0.0, periods=4)


@pytest.mark.parametrize("swing, passes", [(0.1001, True), (0.0999, False)])
def test_least_swing_limit(swing, passes):
    wave = scaled(ring.read_ring_wave(case("buffer_ring_wave.txt")), swing / 0.28)
    if passes:
        assert ring.ring_figures(wave, start=0.0, periods=4)["swing_mv"] == pytest.approx(swing * 1e3)
    else:
        with pytest.raises(ring.StudyError, match="under 100 mV"):
            ring.ring_figures(wave, start=0.0, periods=4)


def test_least_swing_names_the_smallest_output():
    wave = ring.read_ring_wave(case("buffer_ring_wave.txt"))
    wave["v(n3_n)"] = [1.75 + (value - 1.75) * 0.5 for value in wave["v(n3_n)"]]
    figures = ring.ring_figures(wave, start=0.0, periods=4)
    assert figures["swing_node"] == "N3_N" and figures["swing_mv"] == pytest.approx(140.0)


@pytest.mark.parametrize("values, expected", [({"a": 0.2, "b": 0.3}, ("a", 0.2)), ({"a": 0.3, "b": 0.2}, ("b", 0.2))])
def test_least_in_both_orders(values, expected):
    assert ring.least(values) == expected


def test_least_of_nothing_fails():
    with pytest.raises(ring.StudyError):
        ring.least({})


@pytest.mark.parametrize("first, second, passes", [(1.0, 1.0100, True), (1.0, 1.0101, False),
                                                   (1.0100, 1.0, True), (1.0101, 1.0, False)])
def test_settled_limit_of_one_percent(first, second, passes):
    if passes:
        ring.settled(first, second, "x")
    else:
        with pytest.raises(ring.StudyError, match="has not settled"):
            ring.settled(first, second, "x")


def test_growing_period_fails():
    wave = ring.read_ring_wave(case("buffer_ring_wave.txt"))
    # time stretched by 5% from 100 ps on
    wave["time"] = [time if time <= 100e-12 else 100e-12 + (time - 100e-12) * 1.05 for time in wave["time"]]
    with pytest.raises(ring.StudyError, match="the period in ps .* has not settled"):
        ring.ring_figures(wave, start=0.0, periods=4)


def test_decaying_swing_fails():
    wave = ring.read_ring_wave(case("buffer_ring_wave.txt"))
    times = wave["time"]
    for name in ring.ring_wave_names():
        wave[name] = [value if time <= 90e-12 else 1.75 + (value - 1.75) * 0.9
                      for time, value in zip(times, wave[name])]
    with pytest.raises(ring.StudyError, match="the least swing in mV .* has not settled"):
        ring.ring_figures(wave, start=0.0, periods=4)


def test_ring_run_ending_early_fails():
    wave = ring.read_ring_wave(case("buffer_ring_wave.txt"))
    with pytest.raises(ring.StudyError, match="ends at 240 ps, before 500 ps"):
        ring.ring_figures(wave)


def test_garbled_ring_wave_fails():
    with pytest.raises(ring.StudyError, match="line 21"):
        ring.read_ring_wave(case("buffer_ring_wave_garbled.txt"))


def test_missing_ring_wave_fails(tmp_path):
    with pytest.raises(ring.StudyError, match="no such file"):
        ring.read_ring_wave(str(tmp_path / "wave.txt"))


# ----------------------------------------------------------------------------
# Driven delays
# ----------------------------------------------------------------------------

def test_fanout_delays_read():
    found = ring.read_delays(text("buffer_ring_fanout.out"), FANOUT_NAMES, "fanout")
    assert found == {"cml_buf_x2_fo4_rise_ps": 5.93977, "cml_buf_x2_fo4_fall_ps": 5.50037,
                     "cml_buf_x1_fo2_rise_ps": 3.99416, "cml_buf_x1_fo2_fall_ps": 3.75297}


@pytest.mark.parametrize("name, message", [("buffer_ring_fanout_failed.out", "ngspice reports"),
                                           ("buffer_ring_fanout_garbled.out", "printed as")])
def test_failed_or_garbled_measure_fails(name, message):
    with pytest.raises(ring.StudyError, match=message):
        ring.read_delays(text(name), FANOUT_NAMES, "fanout")


def test_missing_delay_fails():
    output = "\n".join(line for line in text("buffer_ring_fanout.out").splitlines()
                       if not line.startswith("cml_buf_x1_fo2_fall_ps"))
    with pytest.raises(ring.StudyError, match="no value for cml_buf_x1_fo2_fall_ps"):
        ring.read_delays(output, FANOUT_NAMES, "fanout")


@pytest.mark.parametrize("value, passes", [(49.99, True), (50.01, False), (0.01, True), (0.0, False), (-0.5, False)])
def test_delay_limits(value, passes):
    output = "chain_3_rise_ps = %g\nchain_3_fall_ps = 3.4\n" % value
    if passes:
        assert ring.read_delays(output, ring.delay_names("chain_3"), "chain")["chain_3_rise_ps"] == value
    else:
        with pytest.raises(ring.StudyError, match="outside 0 to 50 ps"):
            ring.read_delays(output, ring.delay_names("chain_3"), "chain")


# ----------------------------------------------------------------------------
# Output wiring
# ----------------------------------------------------------------------------

def test_wiring_against_hand_values():
    found = ring.wiring(ring.read_cell(EXTRACTED))
    assert found["Y"]["wire_ff"] == pytest.approx(2.05)
    assert found["Y_N"]["wire_ff"] == pytest.approx(2.25)
    assert found["Y"]["coupled_ff"] == pytest.approx(0.25) and found["Y_N"]["coupled_ff"] == pytest.approx(0.25)
    assert found["Y"]["pin_ohm"] == pytest.approx(5.0) and found["Y_N"]["pin_ohm"] == pytest.approx(7.0)
    assert found["Y"]["emitter_ohm"] == pytest.approx(6.0) and found["Y_N"]["emitter_ohm"] == pytest.approx(8.0)


def test_garbled_netlist_fails():
    with pytest.raises(ring.StudyError, match="Cw5 has value '2fF'"):
        ring.read_cell(case("buffer_ring_extracted_garbled.spice"))


def test_netlist_without_wire_resistors_fails():
    with pytest.raises(ring.StudyError, match="no resistor touches"):
        ring.wiring(ring.read_cell(case("buffer_ring_extracted_c_only.spice")))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ring.StudyError, match="no such file"):
        ring.read_cell(str(tmp_path / "cml_buf_x2.spice"))


def test_output_without_capacitors_fails():
    extracted = ring.read_cell(EXTRACTED)
    kept = [element for element in extracted.capacitors if "Y_N" not in element[0] + element[1]]
    with pytest.raises(ring.StudyError, match="no capacitor touches Y_N"):
        ring.wiring(extracted._replace(capacitors=kept))


def test_load_terminal_on_the_pin_fails():
    extracted = ring.read_cell(EXTRACTED)
    devices = [(model, ["ey__emitter3xt0", "Y", "VEE__label0xt3"] if nodes[1] == "Y__label9xt2" else nodes)
               for model, nodes in extracted.devices]
    with pytest.raises(ring.StudyError, match="no wire was extracted"):
        ring.wiring(extracted._replace(devices=devices))


def test_second_load_on_an_output_fails():
    extracted = ring.read_cell(EXTRACTED)
    devices = extracted.devices + [("rppd", ["ey", "Y__label9xt0", "VEE"])]
    with pytest.raises(ring.StudyError, match="2 rppd devices touch Y"):
        ring.wiring(extracted._replace(devices=devices))


# ----------------------------------------------------------------------------
# Cross-check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, met", [(3.2999, True), (3.3001, False), (2.7001, True), (2.6999, False),
                                        (6.0, False), (1.5, False)])
def test_cross_band_of_ten_percent(value, met):
    assert ring.cross_check(value, 3.0)["met"] is met


def test_report_fails_on_a_missed_cross_check():
    figures = {"tt": {"corner": (2.7, 25, 0.88), "ring": {"stage_ps": 6.6, "period_ps": 52.8, "swing_mv": 280.0,
                                                          "swing_node": "N1"},
                      "fanout": dict(zip(FANOUT_NAMES, (5.9, 5.5, 4.0, 3.8)))}}
    wires = {ring.RING_CELL: ring.wiring(ring.read_cell(EXTRACTED))}
    lines, met = ring.report(figures, wires, {"chain_3_rise_ps": 3.2, "chain_3_fall_ps": 3.4})
    assert not met and lines[-1].startswith("miss")
    _, met = ring.report(figures, wires, {"chain_3_rise_ps": 6.5, "chain_3_fall_ps": 6.7})
    assert met


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_missing_cell_fails(tmp_path, capsys):
    shutil.copy(EXTRACTED, tmp_path / "cml_buf_x2.spice")
    shutil.copy(EXTRACTED, tmp_path / "bias_mirror.spice")
    status = ring.main(["--extracted", str(tmp_path), "--work", str(tmp_path / "work")])
    assert status == 1 and "cml_buf_x1.spice: no such file" in capsys.readouterr().err


def test_missing_limits_fail(tmp_path, capsys):
    for cell in ring.CELLS:
        shutil.copy(EXTRACTED, tmp_path / (cell + ".spice"))
    status = ring.main(["--extracted", str(tmp_path), "--work", str(tmp_path / "work"),
                        "--limits", str(tmp_path / "felane.limits.toml")])
    assert status == 1 and "felane.limits.toml: no such file" in capsys.readouterr().err


def test_corner_without_a_supply_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\ntemp = 25\nparams = {vbe = 0.88}\n')
    with pytest.raises(ring.StudyError, match="corner tt lacks"):
        ring.corner(str(limits), "tt")


def test_committed_schematics_ring_meets_its_cross_check(tmp_path):
    # the committed schematics stand in for extracted cells
    needs_ngspice()
    figures = ring.ring_run(SCHEMATICS, LIMITS, "tt", str(tmp_path))
    chain = ring.chain_run(SCHEMATICS, LIMITS, str(tmp_path))
    chain_ps = ring.mean([chain[name] for name in ring.delay_names(ring.chain_name())])
    assert figures["swing_mv"] > 200
    assert ring.cross_check(figures["stage_ps"], chain_ps)["met"]
