# ----------------------------------------------------------------------------
# tests/test_sizes.py
# Schematic device sizes and terminal nets held to the sticks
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
        text = handle.read()
    assert sizes.compare(data, text) == []
    assert sizes.compare_terminals(data, text) == []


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


# ----------------------------------------------------------------------------
# Terminal names against the schematic's nets
# ----------------------------------------------------------------------------

def test_swapped_resistor_head_found():
    data = stick.load(os.path.join(ROOT, "felane", "sticks", "cml_buf_x1.toml"))
    bleed = next(via for via in data["via"] if via.get("at") == "rbyn.p")
    bleed["at"] = "rbyn.n"
    with open(os.path.join(ROOT, "cells", "cml_buf_x1.spice")) as handle:
        problems = sizes.compare_terminals(data, handle.read())
    assert any("on net Y_N names rbyn.n, which the schematic puts on VEE" in problem for problem in problems)


def test_terminal_nets_of_schematic():
    nets = sizes.terminal_nets(case("sizes_mismatch.spice"), "cml_buf_x1")
    assert nets["qa.c"] == "Y_N"
    assert nets["qa.e"] == "tail"


def test_short_device_line_refused():
    text = ".subckt one A B\nxq1 A B npn13G2 Nx=1 le=0.9u we=0.07u\n.ends\n"
    with pytest.raises(sizes.SizeError, match="q1 has 2 nodes, a npn13G2 has 4"):
        sizes.terminal_nets(text, "one")


def test_port_named_on_another_net_found():
    data = stick.load(os.path.join(ROOT, "felane", "sticks", "cml_buf_x1.toml"))
    pin_via = next(via for via in data["via"] if via.get("carries") == ["Y_N"])
    pin_via["carries"] = ["Y"]
    with open(os.path.join(ROOT, "cells", "cml_buf_x1.spice")) as handle:
        problems = sizes.compare_terminals(data, handle.read())
    assert any("on net Y_N names port Y" in problem for problem in problems)
