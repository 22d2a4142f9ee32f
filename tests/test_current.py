# ----------------------------------------------------------------------------
# tests/test_current.py
# Current-density check of stick wires and vias
# ----------------------------------------------------------------------------

import copy
import glob
import json
import os

import pytest

from conftest import CASES, ROOT
from felane.layout import current, stick

CASE = os.path.join(CASES, "current_case.toml")
BUILT = os.path.join(ROOT, "build", "currents")
STICKS = sorted(glob.glob(os.path.join(ROOT, "felane", "sticks", "*.toml")))


def case(currents_file="current_case.json"):
    data = stick.load(CASE)
    return data, current.load_currents(os.path.join(CASES, currents_file), data["cell"])


def entry(data, name):
    for kind in ("wire", "via"):
        for item in data[kind]:
            if item["entry"] == name:
                return kind, item
    raise KeyError(name)


def built(cell):
    path = os.path.join(BUILT, cell + ".json")
    if not os.path.exists(path):
        pytest.fail("%s is missing; make currents writes it" % path)
    return current.load_currents(path, cell)


# ----------------------------------------------------------------------------
# Width and cuts at the limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("wire 1 (Y)", "0.400 mA   0.400 mA  Metal2 0.20 um"),
    ("via 2 (W)", "1.000 mA   1.200 mA  3 Via1 cuts"),
])
def test_entry_within_capacity_passes(name, words):
    data, currents = case()
    kind, item = entry(data, name)
    assert words in current.check_entry(item, kind, currents)


@pytest.mark.parametrize("name, message", [
    ("wire 2 (Z)", "net Z carries 0.420 mA (named terminals, run s0) but "
                   "Metal2 0.20 um holds 0.400 mA; needs 0.210 um"),
    ("via 1 (W)", "net W carries 1.000 mA (named terminals, run s0) but "
                  "2 Via1 cuts holds 0.800 mA; needs 3 cuts"),
])
def test_entry_just_short_refused(name, message):
    data, currents = case()
    kind, item = entry(data, name)
    with pytest.raises(current.CurrentError) as error:
        current.check_entry(item, kind, currents)
    assert str(error.value) == message


def test_refusal_names_file_and_entry():
    data, currents = case()
    with pytest.raises(stick.StickError) as error:
        current.check(data, currents)
    assert str(error.value).startswith(CASE + ": wire 2 (Z): net Z carries 0.420 mA")


def test_command_refuses(capsys):
    status = current.main(["--stick", CASE, "--currents", os.path.join(CASES, "current_case.json")])
    assert status == 1
    assert "ERROR %s: wire 2 (Z)" % CASE in capsys.readouterr().err


# ----------------------------------------------------------------------------
# What an entry is charged
# ----------------------------------------------------------------------------

def test_series_path_charged_once():
    data, currents = case()
    _, collector = entry(data, "wire 1 (Y)")
    _, load = entry(data, "wire 3 (Y)")
    assert current.entry_current(collector, currents)[0] == pytest.approx(0.40)
    assert current.entry_current(load, currents)[0] == pytest.approx(0.45)

    # the load side named from the junction: collector and bleed together
    junction = dict(collector, carries=["q1.c", "rb.p"])
    assert current.entry_current(junction, currents)[0] == pytest.approx(0.45)


def test_every_terminal_of_a_net_refused():
    data, currents = case()
    _, item = entry(data, "wire 1 (Y)")
    item = dict(item, carries=["q1.c", "rl1.n", "rb.p"])
    with pytest.raises(current.CurrentError, match="every terminal of net Y"):
        current.entry_current(item, currents)


@pytest.mark.xfail(strict=True, reason="listed miss: both ends of a series path, named without "
                   "the rest of the net, cancel and are charged 0.05 mA where 0.45 mA flows")
def test_both_ends_of_a_series_path_refused():
    data, currents = case()
    _, item = entry(data, "wire 1 (Y)")
    item = dict(item, carries=["q1.c", "rl1.n"])
    with pytest.raises(current.CurrentError):
        current.entry_current(item, currents)


def test_merge_of_four_charged_their_sum():
    data, currents = case()
    _, item = entry(data, "wire 4 (VEE)")
    assert current.entry_current(item, currents)[0] == pytest.approx(1.0)


@pytest.mark.parametrize("reverse_carries", [False, True])
@pytest.mark.parametrize("reverse_runs", [False, True])
def test_unequal_currents_summed_per_run(reverse_carries, reverse_runs):
    data, currents = case()
    _, item = entry(data, "wire 5 (tail2)")
    if reverse_carries:
        item = dict(item, carries=list(reversed(item["carries"])))
    if reverse_runs:
        currents = dict(currents, runs=list(reversed(currents["runs"])))

    # s0 gives 0.30 + 0.10, s1 gives 0.05 + 0.45; the largest terminals
    # of each would add to 0.75
    amount, run = current.entry_current(item, currents)
    assert amount == pytest.approx(0.50)
    assert run["name"] == "s1"


def test_unnamed_supply_bar_charged_net_total():
    data, currents = case()
    kind, item = entry(data, "wire 6 (VEE)")
    assert current.entry_current(item, currents)[0] == pytest.approx(1.05)
    with pytest.raises(current.CurrentError, match=r"1.050 mA \(net total, run s0\)"):
        current.check_entry(item, kind, currents)


@pytest.mark.parametrize("into, out_of", [(0.3e-3, -0.5e-3), (0.5e-3, -0.3e-3)])
def test_net_total_takes_the_larger_side(into, out_of):
    data, currents = case()
    _, item = entry(data, "wire 1 (Y)")
    item = dict(item, net="tail2", carries=[])
    currents = copy.deepcopy(currents)
    for run in currents["runs"]:
        run["currents"].update({"q4.e": into, "q5.e": out_of, "m9.d": 0.0})
    assert current.entry_current(item, currents)[0] == pytest.approx(0.5)


def test_terminal_on_another_net_refused():
    data, currents = case()
    _, item = entry(data, "wire 1 (Y)")
    with pytest.raises(current.CurrentError, match="on net Y carries q2.c, which is on net Z"):
        current.entry_current(dict(item, carries=["q2.c"]), currents)


def test_terminal_without_current_refused():
    data, currents = case()
    _, item = entry(data, "wire 1 (Y)")
    with pytest.raises(current.CurrentError, match="carries q1.b, which the schematic lacks"):
        current.entry_current(dict(item, carries=["q1.b"]), currents)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def device(data, name):
    return next(item for item in data["device"] if item["name"] == name)


def with_current(currents, terminal, net, amount):
    currents = copy.deepcopy(currents)
    currents["nets"][terminal] = net
    for run in currents["runs"]:
        run["currents"][terminal] = amount
    return currents


@pytest.mark.parametrize("name, terminal, net, amount, words", [
    ("rd1", "rd1.p", "s1", 1.2e-3, None),
    ("rd1", "rd1.p", "s1", 1.21e-3, "rd1.p carries 1.210 mA .* rppd w 1.00 um holds 1.200 mA"),
    ("q1", "q1.c", "Y", 3.5e-3, None),
    ("q1", "q1.c", "Y", 3.51e-3, "q1.c carries 3.510 mA .* npn13G2 Nx 1 holds 3.500 mA"),
])
def test_device_limit(name, terminal, net, amount, words):
    data, currents = case()
    currents = with_current(currents, terminal, net, amount)
    if words is None:
        assert current.check_device(device(data, name), currents)
    else:
        with pytest.raises(current.CurrentError, match=words):
            current.check_device(device(data, name), currents)


@pytest.mark.parametrize("reverse_runs", [False, True])
def test_device_current_takes_the_larger_run(reverse_runs):
    _, currents = case()
    if reverse_runs:
        currents = dict(currents, runs=list(reversed(currents["runs"])))
    amount, run = current.largest(currents, "q5.e")
    assert amount == pytest.approx(0.45)
    assert run["name"] == "s1"


def test_device_without_current_refused():
    data, currents = case()
    with pytest.raises(current.CurrentError, match="rd1.p has no current"):
        current.check_device(device(data, "rd1"), currents)


# ----------------------------------------------------------------------------
# Currents file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("no_such_file.json", "no currents file"),
    ("current_garbled.json", "not valid JSON"),
    ("current_not_number.json", "run s1: q2.c is not a number"),
    ("current_missing_terminal.json", "run s0 does not give every terminal's current"),
])
def test_bad_currents_file_refused(name, words):
    with pytest.raises(current.CurrentError, match=words):
        current.load_currents(os.path.join(CASES, name), "case_current")


def test_currents_of_another_cell_refused():
    with pytest.raises(current.CurrentError, match="currents of case_current, not of nokit_cell"):
        current.load_currents(os.path.join(CASES, "current_case.json"), "nokit_cell")


# ----------------------------------------------------------------------------
# Committed cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", STICKS, ids=os.path.basename)
def test_committed_stick_within_limits(path):
    data = stick.load(path)
    assert current.check(data, built(data["cell"]))


def test_output_current_against_hand_calculation():
    """Load resistor to output riser of the Y side at tt and 125 C.

    Tail: 20 times the 50 uA reference, 1.00 mA. Bleed: the low output
    (VCC - Vbe - I RL = 2.835 - 0.80 - 1.0 mA x 136 ohm = 1.899 V) over rby,
    which is 1360 ohm/sq x 5 um / 0.42 um plus 2 x 160 ohm heads = 16.5 kohm
    at 27 C and 0.795 of that at 125 C (TC1 -2300 ppm, TC2 2.1 ppm), 13.1
    kohm, so 0.145 mA. Tail bleed: the tail node (high input less Vbe, 2.835
    - 0.80 + 0.05 - 0.80 = 1.285 V) over rtb, the same 13.1 kohm, 0.098 mA.
    Together 1.243 mA.
    """
    data = stick.load(os.path.join(ROOT, "felane", "sticks", "cml_buf_x1.toml"))
    currents = built("cml_buf_x1")
    _, item = entry(data, "via 10 (Y), copy 2")
    assert item["carries"] == ["rly.n"]

    runs = [run for run in currents["runs"] if run["corner"] == "tt" and run["temperature"] == 125]
    low = next(run for run in runs if run["state"] == "A=0")
    high = next(run for run in runs if run["state"] == "A=1")
    hand = 1.243
    assert abs(-low["currents"]["rly.n"] * 1e3 - hand) < 0.08 * hand
    assert -high["currents"]["rly.n"] * 1e3 < 0.2

    # the check charges the state that switches the tail into qb
    amount, run = current.entry_current(dict(item), dict(currents, runs=runs))
    assert run["state"] == "A=0"
    assert abs(amount - hand) < 0.08 * hand


def test_first_straps_refused_as_worked_in_review():
    """Row F2: 0.20 um Metal2 holds 0.40 mA, 0.30 um holds 0.60 mA, a
    0.24 um Metal1 strip 0.24 mA and one Via1 cut 0.40 mA, against about
    1 mA, so the first output strap ran at 2.5 times its limit. The tail
    bleed of row F3 adds about 0.1 mA to that strap's current."""
    assert current.width_capacity("Metal2", 0.20) == pytest.approx(0.40)
    assert current.width_capacity("Metal2", 0.30) == pytest.approx(0.60)
    assert current.width_capacity("Metal1", 0.24) == pytest.approx(0.24)
    assert current.cut_capacity("Via1", 1) == pytest.approx(0.40)

    data = stick.load(os.path.join(CASES, "current_first_straps.toml"))
    currents = built("cml_buf_x1")
    kind, strap = entry(data, "wire 1 (Y)")
    amount, _ = current.entry_current(strap, currents)
    assert 2.9 <= amount / 0.40 < 3.0
    with pytest.raises(current.CurrentError, match="Metal2 0.20 um holds 0.400 mA; needs 0.5"):
        current.check_entry(strap, kind, currents)
    # the collector carries the tail, the load resistor also its bleed
    for name, cuts in (("via 1 (Y)", 3), ("via 2 (Y)", 4)):
        kind, via = entry(data, name)
        with pytest.raises(current.CurrentError, match="1 Via1 cut holds 0.400 mA; needs %d cuts" % cuts):
            current.check_entry(via, kind, currents)
