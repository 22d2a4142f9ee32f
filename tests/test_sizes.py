# ----------------------------------------------------------------------------
# tests/test_sizes.py
# Schematic device sizes held to the stick descriptions
# ----------------------------------------------------------------------------

import glob
import os

import pytest

from conftest import CASES, ROOT
from felane.layout import sizes, stick

STICKS = sorted(glob.glob(os.path.join(ROOT, "felane", "sticks", "*.toml")))


@pytest.mark.parametrize("path", STICKS, ids=lambda path: os.path.basename(path))
def test_committed_netlist_matches_stick(path):
    data = stick.load(path)
    netlist = os.path.join(ROOT, "cells", data["cell"] + ".spice")
    with open(netlist) as handle:
        assert sizes.compare(data, handle.read()) == []


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_mismatch_found():
    data = stick.load(os.path.join(ROOT, "felane", "sticks", "cml_buf_x1.toml"))
    problems = sizes.compare(data, case("sizes_mismatch.spice"))
    assert "cml_buf_x1: qa le is 0.09u in the schematic, 0.9u in the stick" in problems
    assert "cml_buf_x1: m4 is in the stick but not in the schematic" in problems
    assert "cml_buf_x1: rd1: w=1 has no unit, so ngspice would read metres" in problems


def test_garbled_value():
    with pytest.raises(sizes.SizeError):
        sizes.value("0.9uu", "le")


def test_unknown_subcircuit():
    with pytest.raises(sizes.SizeError, match="no instance"):
        sizes.instances(case("sizes_mismatch.spice"), "no_such_cell")
