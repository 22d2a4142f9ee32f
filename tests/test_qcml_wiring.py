# ----------------------------------------------------------------------------
# tests/test_qcml_wiring.py
# qcml_latch study netlist with wiring estimates
# ----------------------------------------------------------------------------

import os

import pytest

from conftest import ROOT
from felane.layout import sizes
from felane.study import qcml_wiring

NETLIST = os.path.join(ROOT, "cells", "qcml_latch.spice")


def committed():
    return open(NETLIST).read()


def devices(text):
    return {words[0].lower(): words for words in sizes.statements(text)}


def test_loads_reach_their_pins_through_the_series_wiring():
    found = devices(qcml_wiring.variant(committed()))
    assert found["xrlq"][1:3] == ["eq", "wire_Q"]
    assert found["xrlqn"][1:3] == ["eqn", "wire_Q_N"]
    assert found["rwire_q"][1:] == ["wire_Q", "Q", "60"]
    assert found["rwire_q_n"][1:] == ["wire_Q_N", "Q_N", "60"]


def test_every_node_gets_its_capacitance():
    found = devices(qcml_wiring.variant(committed()))
    caps = {words[1]: words[3] for name, words in found.items() if name.startswith("cwire_")}
    assert caps == {"Q": "8f", "Q_N": "8f", "data": "4f", "hold": "4f", "tail": "4f",
                    "bq": "4f", "bqn": "4f", "eq": "4f", "eqn": "4f"}


def test_without_wiring_only_the_sizes_change():
    text = qcml_wiring.variant(committed(), [qcml_wiring.parse_change("rlq,rlqn:w=3u")], wiring=False)
    found = devices(text)
    assert not any(name.startswith(("rwire", "cwire")) for name in found)
    assert "w='3u'" in found["xrlq"] and "w='3u'" in found["xrlqn"]
    before = devices(committed())
    assert {name for name in found if found[name] != before.get(name)} == {"xrlq", "xrlqn"}


def test_header_names_the_generator_and_the_series_resistance():
    text = qcml_wiring.variant(committed(), series=10)
    assert text.startswith("* Study netlist written by felane/study/qcml_wiring.py")
    assert "10 ohm at each load" in text.splitlines()[0]
    assert devices(text)["rwire_q"][3] == "10"


def test_negative_series_resistance_fails():
    with pytest.raises(qcml_wiring.WiringError, match="negative"):
        qcml_wiring.variant(committed(), series=-1)


@pytest.mark.parametrize("text, message", [
    ("rlq:w", "NAMES:KEY=VALUE"),
    (":w=3u", "NAMES:KEY=VALUE"),
    ("rlq:w=3", "no unit"),
    ("rlq:w=three", "not a number"),
])
def test_garbled_change_fails(text, message):
    with pytest.raises(qcml_wiring.WiringError, match=message):
        qcml_wiring.parse_change(text)


def test_change_of_an_unknown_device_fails():
    with pytest.raises(qcml_wiring.WiringError, match="no instance rlx"):
        qcml_wiring.variant(committed(), [qcml_wiring.parse_change("rlq,rlx:w=3u")])


def test_change_of_an_unknown_parameter_fails():
    with pytest.raises(qcml_wiring.WiringError, match="rlq has no parameter ng"):
        qcml_wiring.variant(committed(), [qcml_wiring.parse_change("rlq:ng=2")])


def test_netlist_without_the_latch_fails():
    text = open(os.path.join(ROOT, "cells", "hbt_latch.spice")).read()
    with pytest.raises(qcml_wiring.WiringError, match="no complete subcircuit qcml_latch"):
        qcml_wiring.variant(text)


def test_load_resistor_on_another_node_fails():
    text = committed().replace("+ eq Q VEE", "+ eq Q_N VEE")
    assert text != committed()
    with pytest.raises(qcml_wiring.WiringError, match="rlq ends on Q_N, not Q"):
        qcml_wiring.variant(text)


def test_command_writes_the_netlist_and_refuses_a_missing_one(tmp_path, capsys):
    out = tmp_path / "qcml_latch.spice"
    assert qcml_wiring.main(["--netlist", NETLIST, "--out", str(out), "--series", "10"]) == 0
    assert "rwire_Q wire_Q Q 10" in out.read_text()
    assert qcml_wiring.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(out)]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_dropped_devices_are_left_out():
    text = qcml_wiring.variant(committed(), dropped=["rsd", "rsh"])
    found = devices(text)
    assert "xrsd" not in found and "xrsh" not in found and "xrtb" in found
    assert "without rsd, without rsh" in text.splitlines()[0]


def test_dropping_a_device_that_is_not_there_fails():
    with pytest.raises(qcml_wiring.WiringError, match="no instance rsx"):
        qcml_wiring.variant(committed(), dropped=["rsd", "rsx"])
