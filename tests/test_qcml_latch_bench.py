# ----------------------------------------------------------------------------
# tests/test_qcml_latch_bench.py
# qcml_latch bench on a behavioural latch
# ----------------------------------------------------------------------------

import functools
import os

import pytest

from conftest import CASES, ROOT
from felane.characterise import cross
from latch_bench import checks, divides, figures
import latch_bench

BENCH = os.path.join(ROOT, "benches", "qcml_latch.sp")
STANDIN = os.path.join(CASES, "qcml_latch_standin.spice")

# the bench at tt on this cell's stand-in
run = functools.partial(latch_bench.run, BENCH, STANDIN, "qcml_latch bench")


# ----------------------------------------------------------------------------
# Figures at 1 GHz
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kick", ["ikick Q 0", "ikick Q_N 0"])
def test_levels_and_tail_in_either_starting_state(tmp_path, kick):
    # the stand-in swings 270 mV down from VCC - 0.8 V on 1 mA, so Q and
    # Q_N change places between the two periods read when the kick moves
    output = run(tmp_path, change=("ikick Q 0", kick))
    assert figures(output, "swing_mv") == pytest.approx([270.0, 270.0], abs=0.5)
    assert figures(output, "settled_swing_mv") == pytest.approx([270.0] * 4, abs=0.5)
    assert figures(output, "tail_ma") == pytest.approx([1.0, 1.0], abs=0.005)
    assert all(0 < delay < 20 for delay in figures(output, "delay_ps"))
    assert len(figures(output, "delay_ps")) == 2


# Settled low 1.630 V and high 1.900 V against bounds from the replica
# (0.879 V at tt and 25 C) and the corner's vbe. Within 0.03 V of the
# replica the tighter of the two serves; further off, the replica alone.
@pytest.mark.parametrize("vbe, low, high", [
    (0.88, 60.0, 99.05),
    (0.90, 40.0, 99.05),
    (0.86, 60.95, 80.0),
    (0.93, 60.95, 99.05),
])
def test_bounds_from_the_replica_and_the_corner(tmp_path, vbe, low, high):
    output = run(tmp_path, vbe=vbe)
    assert figures(output, "low_margin_mv") == pytest.approx([low] * 4, abs=1.0)
    assert figures(output, "high_margin_mv") == pytest.approx([high] * 4, abs=1.0)


def test_tail_without_its_bleed_replicas_reads_high(tmp_path):
    output = run(tmp_path, change=("xbq   bq_m  0 0 rhigh w=0.5u l=2.5u", "xbq   bq_m  0 0 rhigh w=0.5u l=25u"))
    assert all(tail > 1.05 for tail in figures(output, "tail_ma"))


# ----------------------------------------------------------------------------
# Toggle rate
# ----------------------------------------------------------------------------

def test_loop_that_divides_at_every_frequency_prints_the_top_as_a_floor(tmp_path):
    output = run(tmp_path, standin_cap="20f")
    found, needed = checks(output)
    assert found[-1][0] == pytest.approx(120.0)
    assert all(divides(frequency, crossings, least, needed) for frequency, crossings, least in found)
    assert figures(output, "toggle_ghz") == [120.0]
    assert "every frequency of the list divides, so 120 GHz is a floor" in output


@pytest.mark.parametrize("cap, rate", [("60f", 50.0), ("100f", 30.0), ("200f", 10.0)])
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
