# ----------------------------------------------------------------------------
# tests/test_series_resistance.py
# Wire resistance between two extracted nodes
# ----------------------------------------------------------------------------

import os

import pytest

from conftest import CASES, ROOT
from felane.study import series_resistance

NETWORK = os.path.join(CASES, "series_network.spice")


def test_series_and_parallel_against_hand_value():
    # 10 ohm, then two 20 ohm side by side: 20 ohm; the rppd is a device
    elements = series_resistance.resistors(NETWORK)
    assert series_resistance.between(elements, "a", "c") == pytest.approx(20.0)
    assert series_resistance.between(elements, "c", "a") == pytest.approx(20.0)


def test_unjoined_nodes_fail():
    elements = series_resistance.resistors(NETWORK)
    with pytest.raises(ValueError, match="not joined by resistors"):
        series_resistance.between(elements, "a", "d")


def test_missing_node_fails():
    assert series_resistance.main([NETWORK, "a", "nowhere"]) == 1


def test_missing_netlist_fails(tmp_path):
    assert series_resistance.main([str(tmp_path / "none.spice"), "a", "c"]) == 1
