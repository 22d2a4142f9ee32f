# ----------------------------------------------------------------------------
# tests/test_verilog_powerup.py
# Committed latch models held closed from power-up
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

BENCH = os.path.join(CASES, "latch_powerup_tb.v")


def simulate(tmp_path, model, cell):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp is not on PATH"
    binary = str(tmp_path / "a.out")
    compiled = subprocess.run(["iverilog", "-gspecify", "-DLATCH=%s" % cell, "-o", binary, BENCH, model],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = [line.split() for line in run.stdout.splitlines() if line.split()[:1] in (["closed"], ["open"], ["held"])]
    assert [line[0] for line in lines] == ["closed", "closed", "open", "held"], run.stdout
    return [tuple(line[1:]) for line in lines]


def unknown_until_open(states):
    """Q and Q_N unknown while closed from power-up, then D once opened, then held."""
    return states == [("x", "x"), ("x", "x"), ("0", "1"), ("0", "1")]


# ----------------------------------------------------------------------------
# Committed models
# ----------------------------------------------------------------------------

def test_hbt_latch_is_unknown_until_the_clock_is_first_high(tmp_path):
    states = simulate(tmp_path, os.path.join(ROOT, "verilog", "hbt_latch.v"), "hbt_latch")
    assert unknown_until_open(states), states


# ----------------------------------------------------------------------------
# The bench itself
# ----------------------------------------------------------------------------

def test_a_model_that_stores_0_at_power_up_fails(tmp_path):
    # deliberate test bug: a copy of the model that stores 0 at power-up
    model = tmp_path / "stores_zero.v"
    model.write_text(open(os.path.join(ROOT, "verilog", "hbt_latch.v")).read()
                     .replace("  reg IQ;", "  reg IQ;\n  initial IQ = 1'b0;", 1))
    states = simulate(tmp_path, str(model), "hbt_latch")
    assert states[0] == ("0", "1") and not unknown_until_open(states)


def test_a_model_that_does_not_compile_fails(tmp_path):
    model = tmp_path / "broken.v"
    model.write_text("module hbt_latch (D);\n  input D\nendmodule\n")
    with pytest.raises(AssertionError):
        simulate(tmp_path, str(model), "hbt_latch")
