# ----------------------------------------------------------------------------
# tests/test_bench_replicas.py
# Bleed replicas of the benches against the schematic
# ----------------------------------------------------------------------------

import os

import pytest

from conftest import ROOT
from felane.layout import sizes

# Bleeds of each cell
BLEEDS = {
    "cml_buf_x1": ("rby", "rbyn", "rtb"),
    "cml_buf_x2": ("rby", "rbyn", "rtb"),
    "hbt_latch":  ("rtb",),
    "qcml_latch": ("rbq", "rbqn", "rtb"),
}

# Deck and the cell whose bleeds its replicas copy
DECKS = (
    ("benches/cml_buf_x1.sp",  "cml_buf_x1"),
    ("benches/bias_mirror.sp", "cml_buf_x1"),
    ("benches/cml_buf_x2.sp",  "cml_buf_x2"),
    ("benches/hbt_latch.sp",   "hbt_latch"),
    ("benches/qcml_latch.sp",  "qcml_latch"),
)


def schematic(cell):
    return open(os.path.join(ROOT, "cells", cell + ".spice")).read()


def bleed_sizes(text, cell):
    """w and l of every bleed of a cell, in metres."""
    found = sizes.instances(text, cell)
    return {(sizes.value(found[name][1]["w"], "w"), sizes.value(found[name][1]["l"], "l")) for name in BLEEDS[cell]}


def replica_mismatches(deck_text, bleeds):
    """Top-level rhigh lines of a deck whose size is no bleed's."""
    wrong = []
    for words in sizes.statements(deck_text):
        if words[0].lower().startswith("x") and "rhigh" in [word.lower() for word in words]:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            size = (sizes.value(params.get("w", ""), "w"), sizes.value(params.get("l", ""), "l"))
            if size not in bleeds:
                wrong.append(words[0])
    return wrong


@pytest.mark.parametrize("deck, cell", DECKS)
def test_replicas_take_the_drawn_bleed(deck, cell):
    bleeds = bleed_sizes(schematic(cell), cell)
    text = open(os.path.join(ROOT, deck)).read()
    assert "rhigh" in text
    assert replica_mismatches(text, bleeds) == []


def test_replica_of_another_length_is_found():
    bleeds = bleed_sizes(schematic("cml_buf_x1"), "cml_buf_x1")
    (width, length), = bleeds
    deck = "xby by_m 0 0 rhigh w=%gu l=%gu\nxtb tb_m 0 0 rhigh w=%gu l=%gu\n" % (
        width * 1e6, length * 1e6, width * 1e6, length * 1e6 + 2)
    assert replica_mismatches(deck, bleeds) == ["xtb"]


def test_replica_without_a_unit_fails():
    with pytest.raises(sizes.SizeError, match="no unit"):
        replica_mismatches("xby by_m 0 0 rhigh w=0.5 l=5u\n", {(0.5e-6, 5e-6)})


def test_bleeds_of_a_cell_the_netlist_lacks_fail():
    with pytest.raises(sizes.SizeError, match="no instance of subcircuit cml_buf_x2"):
        bleed_sizes(schematic("cml_buf_x1"), "cml_buf_x2")


def test_cell_without_a_bleed_fails():
    text = schematic("cml_buf_x2").replace("xrtb", "xrtail")
    with pytest.raises(KeyError, match="rtb"):
        bleed_sizes(text, "cml_buf_x2")


def test_latch_without_its_tail_bleed_fails():
    text = schematic("hbt_latch").replace("xrtb", "xrtail")
    with pytest.raises(KeyError, match="rtb"):
        bleed_sizes(text, "hbt_latch")


def test_latch_replica_of_another_width_is_found():
    bleeds = bleed_sizes(schematic("hbt_latch"), "hbt_latch")
    assert replica_mismatches("xtb tb_m 0 0 rhigh w=0.6u l=5u\n", bleeds) == ["xtb"]


def test_qcml_latch_without_an_output_bleed_fails():
    text = schematic("qcml_latch").replace("xrbqn", "xrbleed")
    with pytest.raises(KeyError, match="rbqn"):
        bleed_sizes(text, "qcml_latch")


def test_qcml_latch_replica_of_another_length_is_found():
    bleeds = bleed_sizes(schematic("qcml_latch"), "qcml_latch")
    deck = "".join("x%d n%d 0 0 rhigh w=%gu l=%gu\n" % (index, index, width * 1e6, length * 1e6)
                   for index, (width, length) in enumerate(sorted(bleeds)))
    assert replica_mismatches(deck, bleeds) == []
    deck += "xlong tb_m 0 0 rhigh w=0.5u l=%gu\n" % (max(length for _, length in bleeds) * 1e6 + 1)
    assert replica_mismatches(deck, bleeds) == ["xlong"]
