# ----------------------------------------------------------------------------
# tests/test_hbt_latch_bench.py
# hbt_latch bench on a behavioural latch
# ----------------------------------------------------------------------------

import functools
import os

import pytest

from conftest import CASES, ROOT
from felane.characterise import cross
from latch_bench import checks, divides, figures
import latch_bench

BENCH = os.path.join(ROOT, "benches", "hbt_latch.sp")
STANDIN = os.path.join(CASES, "hbt_latch_standin.spice")

# the bench at tt on this cell's stand-in
run = functools.partial(latch_bench.run, BENCH, STANDIN, "hbt_latch bench")


# ----------------------------------------------------------------------------
# Figures at 1 GHz
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kick", ["ikick Q 0", "ikick Q_N 0"])
def test_levels_and_tail_in_either_starting_state(tmp_path, kick):
    # the stand-in swings 270 mV from VCC on 1 mA, so Q and Q_N change
    # places between the two periods read when the kick moves
    output = run(tmp_path, change=("ikick Q 0", kick))
    assert figures(output, "swing_mv") == pytest.approx([270.0, 270.0], abs=0.5)
    assert figures(output, "settled_swing_mv") == pytest.approx([270.0] * 4, abs=0.5)
    assert figures(output, "low_margin_mv") == pytest.approx([90.0] * 4, abs=0.5)
    assert figures(output, "high_margin_mv") == pytest.approx([50.0] * 4, abs=0.5)
    assert figures(output, "tail_ma") == pytest.approx([1.0, 1.0], abs=0.005)
    assert all(0 < delay < 20 for delay in figures(output, "delay_ps"))
    assert len(figures(output, "delay_ps")) == 2


# ----------------------------------------------------------------------------
# Toggle rate
# ----------------------------------------------------------------------------

def test_loop_that_divides_at_every_frequency_prints_the_top_as_a_floor(tmp_path):
    output = run(tmp_path, standin_cap="20f")
    assert figures(output, "toggle_ghz") == [100.0]
    assert "every frequency of the list divides, so 100 GHz is a floor" in output


@pytest.mark.parametrize("cap, rate", [("60f", 50.0), ("100f", 30.0), ("200f", 15.0)])
def test_toggle_is_the_last_frequency_before_the_first_that_fails(tmp_path, cap, rate):
    output = run(tmp_path, standin_cap=cap)
    found, needed = checks(output)
    verdicts = [divides(frequency, crossings, least, needed) for frequency, crossings, least in found]
    assert verdicts == [True] * (len(found) - 1) + [False]
    assert found[-2][0] == pytest.approx(rate)
    assert figures(output, "toggle_ghz") == [rate]
    assert "is a floor" not in output


def test_loop_that_fails_at_the_lowest_frequency_prints_zero(tmp_path):
    output = run(tmp_path, standin_cap="400f")
    found, needed = checks(output)
    assert [frequency for frequency, _, _ in found] == [1.0, 10.0]
    assert divides(*found[0], needed) and not divides(*found[1], needed)
    assert figures(output, "toggle_ghz") == [0.0]


def test_latch_that_never_takes_d_voids_the_run(tmp_path):
    with pytest.raises(cross.CrossError, match="d_first"):
        run(tmp_path, standin_follow=0)


def test_bench_without_the_latch_fails(tmp_path):
    cells = open(STANDIN).read()
    cells = cells[cells.index(".subckt bias_mirror"):]
    with pytest.raises(cross.CrossError):
        run(tmp_path, cells=cells)
