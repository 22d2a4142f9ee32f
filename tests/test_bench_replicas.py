# ----------------------------------------------------------------------------
# tests/test_bench_replicas.py
# Bleed replicas of the benches against the schematic
# ----------------------------------------------------------------------------

import os

import pytest

from conftest import ROOT
from felane.layout import sizes

SCHEMATIC = os.path.join(ROOT, "cells", "cml_buf_x1.spice")
BLEEDS = ("rby", "rbyn", "rtb")
DECKS = ("benches/cml_buf_x1.sp", "benches/bias_mirror.sp")


def bleed_sizes(text):
    """w and l of every bleed of cml_buf_x1, in metres."""
    found = sizes.instances(text, "cml_buf_x1")
    return {(sizes.value(found[name][1]["w"], "w"), sizes.value(found[name][1]["l"], "l")) for name in BLEEDS}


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


@pytest.mark.parametrize("deck", DECKS)
def test_replicas_take_the_drawn_bleed(deck):
    bleeds = bleed_sizes(open(SCHEMATIC).read())
    text = open(os.path.join(ROOT, deck)).read()
    assert "rhigh" in text
    assert replica_mismatches(text, bleeds) == []


def test_replica_of_another_length_is_found():
    bleeds = bleed_sizes(open(SCHEMATIC).read())
    (width, length), = bleeds
    deck = "xby by_m 0 0 rhigh w=%gu l=%gu\nxtb tb_m 0 0 rhigh w=%gu l=%gu\n" % (
        width * 1e6, length * 1e6, width * 1e6, length * 1e6 + 2)
    assert replica_mismatches(deck, bleeds) == ["xtb"]


def test_replica_without_a_unit_fails():
    with pytest.raises(sizes.SizeError, match="no unit"):
        replica_mismatches("xby by_m 0 0 rhigh w=0.5 l=5u\n", {(0.5e-6, 5e-6)})
