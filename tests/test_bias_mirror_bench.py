# ----------------------------------------------------------------------------
# tests/test_bias_mirror_bench.py
# VBN kick and power-up lines of the bias_mirror bench
# ----------------------------------------------------------------------------

import os
import re
import shutil

import pytest

from conftest import ROOT
from felane.characterise.corners import NGSPICE_ERROR, run_ngspice

KICK_DECK     = os.path.join(ROOT, "benches", "bias_mirror_kick.sp")
POWER_UP_DECK = os.path.join(ROOT, "benches", "bias_mirror.sp")


def bench_lines(path, first, last):
    """Lines of a bench from the one that starts with first to the one that starts with last."""
    lines = open(path).read().splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(first))
    end = next(number for number, line in enumerate(lines[start:], start) if line.startswith(last))
    return lines[start:end + 1]


def kick_lines():
    return bench_lines(KICK_DECK, "option noinit", 'echo "vbn_kick_pct')


def power_up_lines():
    return (bench_lines(POWER_UP_DECK, "tran ", "tran ")
            + bench_lines(POWER_UP_DECK, "meas tran vbn_final", 'echo "vbn_final_v'))


def run_lines(tmp_path, circuit, lines):
    """Figures that the bench's own lines print on a stand-in circuit; a failed run raises."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = ["* bias_mirror bench lines on a stand-in VBN"] + circuit + [".control"] + lines + [".endc", ".end"]
    (tmp_path / "lines.sp").write_text("\n".join(deck) + "\n")
    status, text = run_ngspice(str(tmp_path), "lines.sp")
    problems = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if status != 0 or problems:
        raise RuntimeError("ngspice exited with %d: %s" % (status, "; ".join(problems)))
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def vbn(*points):
    """A VBN source through the given (ns, V) points."""
    return ["vbn vbn 0 pwl(%s)" % " ".join("%gn %g" % point for point in points)]


# ----------------------------------------------------------------------------
# Kick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dip", [1.01, 0.99])
def test_kick_just_either_side_of_the_row(tmp_path, dip):
    low = 0.8 * (1 - dip / 100)
    found = run_lines(tmp_path, vbn((0, 0.8), (1, 0.8), (1.004, low), (1.008, 0.8)), kick_lines())
    assert found["vbn_kick_pct"] == pytest.approx(dip, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.796, 0.8056), (0.8056, 0.796)])
def test_kick_takes_the_larger_excursion_in_either_order(tmp_path, first, second):
    circuit = vbn((0, 0.8), (1, 0.8), (1.004, first), (1.008, 0.8),
                  (2, 0.8), (2.004, second), (2.008, 0.8))
    assert run_lines(tmp_path, circuit, kick_lines())["vbn_kick_pct"] == pytest.approx(0.7, abs=1e-4)


def test_kick_is_read_against_the_settled_value(tmp_path):
    circuit = vbn((0, 0.6), (1, 0.6), (1.004, 0.594), (1.008, 0.6))
    assert run_lines(tmp_path, circuit, kick_lines())["vbn_kick_pct"] == pytest.approx(1.0, abs=1e-4)


def test_kick_without_vbn_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_lines(tmp_path, ["vx vx 0 0.8", "rx vx 0 1k"], kick_lines())


# ----------------------------------------------------------------------------
# Power-up settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("settled", [50.2, 49.8])
def test_settling_just_either_side_of_the_row(tmp_path, settled):
    # a straight rise from 0.9 V at 10 ns enters the band at 0.99 V
    end = 10 + (settled - 10) / 0.9
    found = run_lines(tmp_path, vbn((0, 0), (10, 0.9), (end, 1.0), (960, 1.0)), power_up_lines())
    assert found["vbn_settle_ns"] == pytest.approx(settled, abs=0.01)


def test_settling_from_above(tmp_path):
    found = run_lines(tmp_path, vbn((0, 0), (10, 1.05), (50, 1.0), (960, 1.0)), power_up_lines())
    assert found["vbn_settle_ns"] == pytest.approx(42.0, abs=0.01)


@pytest.mark.parametrize("dip, peak", [(30, 45), (45, 30)])
def test_settling_takes_the_last_exit_in_either_order(tmp_path, dip, peak):
    points = sorted([(0, 0), (20, 1.0), (dip, 0.98), (dip + 2, 1.0), (peak, 1.02), (peak + 2, 1.0),
                     (960, 1.0)])
    found = run_lines(tmp_path, vbn(*points), power_up_lines())
    assert found["vbn_settle_ns"] == pytest.approx(46.0, abs=0.01)


def test_settling_reads_the_value_after_a_slow_tail(tmp_path):
    # still short of the final value at 55 to 60 ns, as at the slow corner
    found = run_lines(tmp_path, vbn((0, 0), (40, 0.985), (100, 1.0), (960, 1.0)), power_up_lines())
    assert found["vbn_final_v"] == pytest.approx(1.0, abs=1e-6)
    assert found["vbn_settle_ns"] == pytest.approx(60.0, abs=0.01)


def test_settling_leaves_out_the_drain_ramps(tmp_path):
    points = [(0, 0), (10, 0.9), (40, 1.0), (300, 1.0), (310, 0.9), (320, 1.0), (960, 1.0)]
    found = run_lines(tmp_path, vbn(*points), power_up_lines())
    assert found["vbn_settle_ns"] == pytest.approx(37.0, abs=0.01)


def test_settling_without_vbn_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_lines(tmp_path, ["vx vx 0 pwl(0 0 10n 1)", "rx vx 0 1k"], power_up_lines())
