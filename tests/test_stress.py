# ----------------------------------------------------------------------------
# tests/test_stress.py
# Device-voltage searches of the stress bench
# ----------------------------------------------------------------------------

import os
import re
import shutil

import pytest

from conftest import CASES, ROOT
from felane.characterise import stress
from felane.characterise.corners import model_lines
from felane.layout import sizes

HELD = os.path.join(CASES, "stress_held.spice")
DECK = "xa d1 g1 d2 g2 s c1 b1 e1 c2 b2 e2 0 held_pair\n.control\n%s\n.endc\n"


def held_text():
    return open(HELD).read()


def run_bench(tmp_path, monkeypatch, capsys, deck, vdd, netlist=HELD):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(model_lines("tt") + [".temp 25", ".param vdd=%g" % vdd]) + "\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = stress.main([os.path.join(CASES, deck)])
    captured = capsys.readouterr()
    found = {}
    for name, value in re.findall(r"^(\w+_v) = (\S+)$", captured.out, re.M):
        found.setdefault(name, []).append(float(value))
    return status, found, captured.err


# ----------------------------------------------------------------------------
# Marker expansion
# ----------------------------------------------------------------------------

def test_marker_maps_ports_and_inner_nodes():
    text = stress.expand(DECK % "*@ mos mos_v xa", held_text())
    assert "let felane_pair = vecmax(abs(v(d1) - v(s)))" in text
    assert "let felane_pair = vecmax(abs(v(g2) - v(d2)))" in text
    assert text.count("let felane_pair") == 6
    assert 'echo "mos_v = $&mos_v"' in text


def test_mos_search_leaves_out_bulk_pairs():
    text = stress.expand(DECK % "*@ mos mos_v xa", held_text())
    assert "- 0)" not in text and "v(0)" not in text


def test_hbt_searches_keep_the_sign():
    text = stress.expand(DECK % "*@ vbc_fwd vbc_v xa", held_text())
    assert "let felane_pair = vecmax(v(b1) - v(c1))" in text
    assert "abs(" not in text


def test_inner_node_named_through_the_instance():
    netlist = ".subckt one D G VEE\nxm D G inner VEE sg13_lv_nmos w=1u l=0.5u ng=1\n" \
              "xr inner VEE VEE rppd w=1u l=1u\n.ends\n"
    text = stress.expand("xa d g 0 one\n*@ mos mos_v xa\n", netlist)
    assert "v(xa.inner)" in text


@pytest.mark.parametrize("line, message", [
    ("*@ mos mos_v xb", "no instance xb"),
    ("*@ mos mos_v", "needs a search, a figure and at least one instance"),
    ("*@ vgb vgb_v xa", "unknown search vgb"),
])
def test_bad_marker_fails(line, message):
    with pytest.raises(stress.StressError, match=message):
        stress.expand(DECK % line, held_text())


def test_marker_on_cell_without_the_device_fails():
    netlist = ".subckt bare A B\nxr A B B rppd w=1u l=1u\n.ends\n"
    with pytest.raises(stress.StressError, match="holds no sg13_lv_nmos"):
        stress.expand("xa n1 n2 bare\n*@ mos mos_v xa\n", netlist)


def test_instance_with_wrong_node_count_fails():
    with pytest.raises(stress.StressError, match="has 3 nodes, held_pair has 12 ports"):
        stress.expand("xa d1 g1 0 held_pair\n*@ mos mos_v xa\n", held_text())


def test_root_is_written_out():
    text = stress.expand(".include $ROOT/benches/cml_buf_x1.sp\n", "")
    assert "$ROOT" not in text and text.startswith(".include /")


@pytest.mark.parametrize("analysis", ["tran 1p 6n 0 1p", "tran 1p 6n 0 1p uic", "tran 0.5p 2n 0 0.5p", "op"])
def test_search_after_fine_or_static_analysis_passes(analysis):
    assert "let mos_v = 0" in stress.expand(DECK % ("%s\n*@ mos mos_v xa" % analysis), held_text())


@pytest.mark.parametrize("analysis, message", [
    ("tran 1p 6n 0 1.01p", "largest step is 1.01e-12 s"),
    ("tran 2p 6n 0 20p", "largest step is 2e-11 s"),
    ("tran 1p 6n", "gives no largest step"),
    ("tran 1p 6n 0 1x", "not a number"),
])
def test_search_after_coarse_transient_fails(analysis, message):
    with pytest.raises(stress.StressError, match=message):
        stress.expand(DECK % ("%s\n*@ mos mos_v xa" % analysis), held_text())


def test_fine_step_of_an_earlier_transient_does_not_carry_over():
    deck = DECK % "tran 1p 1n 0 1p\n*@ mos mos_v xa\ntran 2n 890n 0 2n uic\n*@ mos mos_v xa"
    with pytest.raises(stress.StressError, match="largest step is 2e-09 s"):
        stress.expand(deck, held_text())


@pytest.mark.xfail(strict=True, reason="listed miss: a search covers only the devices written directly in the "
                                       "instance's subcircuit, not those of subcircuits inside it")
def test_search_reaches_nested_subcircuits():
    netlist = (".subckt slice D G S B\nxm D G S B sg13_lv_nmos w=1u l=0.5u ng=1\n.ends\n"
               ".subckt outer D G VEE\nxs D G VEE VEE slice\n.ends\n")
    text = stress.expand("xa d g 0 outer\n*@ mos mos_v xa\n", netlist)
    assert "v(xa.xs.d)" in text or "v(d)" in text


# ----------------------------------------------------------------------------
# Runs against held voltages
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, mos", [(1.4, 1.3), (1.0, 1.1)])
def test_highest_pair_against_hand_values(tmp_path, monkeypatch, capsys, vdd, mos):
    # vdd 1.4: slice 2 gate to source wins; vdd 1.0: slice 1 drain to source
    status, found, _ = run_bench(tmp_path, monkeypatch, capsys, "stress_held.sp", vdd)
    assert status == 0
    assert found["mos_v"] == [pytest.approx(mos, abs=1e-6)]
    assert found["vce_v"] == [pytest.approx(0.9, abs=1e-6)]
    assert found["vbe_rev_v"] == [pytest.approx(0.4, abs=1e-6)]
    assert found["vbc_fwd_v"] == [pytest.approx(0.3, abs=1e-6)]


def test_search_in_either_device_order(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "swapped.spice"
    lines = held_text().splitlines()
    netlist.write_text("\n".join([lines[0], lines[1], lines[3], lines[2]] + lines[4:]) + "\n")
    status, found, _ = run_bench(tmp_path, monkeypatch, capsys, "stress_held.sp", 1.4, str(netlist))
    assert status == 0 and found["mos_v"] == [pytest.approx(1.3, abs=1e-6)]


def test_device_never_reverse_biased_reads_zero(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "forward.sp"
    deck.write_text(open(os.path.join(CASES, "stress_held.sp")).read().replace("ve2 e2 0 1.2", "ve2 e2 0 0.1"))
    status, found, _ = run_bench(tmp_path, monkeypatch, capsys, str(deck), 1.0)
    assert status == 0 and found["vbe_rev_v"] == [0.0]


def test_broken_deck_fails(tmp_path, monkeypatch, capsys):
    status, _, error = run_bench(tmp_path, monkeypatch, capsys, "stress_broken.sp", 1.0)
    assert status == 1 and "ngspice exited" in error


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    status, _, error = run_bench(tmp_path, monkeypatch, capsys, "stress_held.sp", 1.0,
                                 str(tmp_path / "none.spice"))
    assert status == 1 and "no such file" in error


def test_missing_deck_fails(tmp_path, monkeypatch, capsys):
    status, _, error = run_bench(tmp_path, monkeypatch, capsys, "stress_none.sp", 1.0)
    assert status == 1 and "no such file" in error


def test_run_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert stress.main(["tests/cases/stress_held.sp"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# hbt_latch decks
# ----------------------------------------------------------------------------

LATCH_DECKS = ("benches/hbt_latch_stress.sp", "benches/hbt_latch_bias_off.sp",
               "benches/hbt_latch_late_reference.sp")
LATCH_CELLS = ("hbt_latch", "bias_mirror")
COMMITTED = ("hbt_latch", "bias_mirror", "cml_buf_x1")


def deck(name):
    return open(os.path.join(ROOT, name)).read()


def committed_cells():
    return "".join(open(os.path.join(ROOT, "cells", cell + ".spice")).read() for cell in COMMITTED)


def unsearched(deck_text, netlist_text, kept=LATCH_CELLS):
    """Searches of a deck, and (figure, instance) of every instance of a kept
    cell holding that search's device that a marker leaves out."""
    instances = stress.instance_cells(deck_text)
    searches, missing = set(), []
    for line in deck_text.splitlines():
        if not line.startswith(stress.MARKER):
            continue
        search, figure, *named = line[len(stress.MARKER):].split()
        searches.add(search)
        model = stress.SEARCHES[search][0]
        for instance, (cell, _) in sorted(instances.items()):
            if cell.lower() not in kept:
                continue
            models = {kind.lower() for kind, _ in sizes.instances(netlist_text, cell).values()}
            if model in models and instance not in [word.lower() for word in named]:
                missing.append((figure, instance))
    return searches, missing


@pytest.mark.parametrize("name", LATCH_DECKS)
def test_latch_deck_expands_on_the_committed_cells(name):
    text = stress.expand(deck(name), committed_cells())
    assert not any(line.startswith(stress.MARKER) for line in text.splitlines())
    assert "let felane_pair" in text


@pytest.mark.parametrize("name", LATCH_DECKS)
def test_latch_deck_searches_every_latch_and_mirror_device(name):
    searches, missing = unsearched(deck(name), committed_cells())
    assert searches == set(stress.SEARCHES)
    assert missing == []


def test_mirror_left_out_of_the_mos_search_is_found():
    text = deck(LATCH_DECKS[0]).replace("mos_max_v xdut xl1 xl2 xbias", "mos_max_v xdut xl1 xl2")
    assert unsearched(text, committed_cells())[1] == [("mos_max_v", "xbias")]


def test_load_left_out_of_an_operating_point_is_found():
    text = deck(LATCH_DECKS[0]).replace("*@ vce vce_dc_v xdut xl1 xl2", "*@ vce vce_dc_v xl2 xdut", 1)
    assert unsearched(text, committed_cells())[1] == [("vce_dc_v", "xl1")]


def test_unknown_search_in_a_latch_deck_fails():
    text = deck(LATCH_DECKS[1]).replace("*@ vce     vce_max_v", "*@ vcb     vce_max_v")
    with pytest.raises(KeyError, match="vcb"):
        unsearched(text, committed_cells())


# ----------------------------------------------------------------------------
# qcml_latch decks
# ----------------------------------------------------------------------------

QCML_DECKS = ("benches/qcml_latch_stress.sp", "benches/qcml_latch_bias_off.sp",
              "benches/qcml_latch_late_reference.sp")
QCML_CELLS = ("qcml_latch", "bias_mirror")


def qcml_cells():
    return "".join(open(os.path.join(ROOT, "cells", cell + ".spice")).read() for cell in QCML_CELLS)


@pytest.mark.parametrize("name", QCML_DECKS)
def test_qcml_deck_expands_on_the_committed_cells(name):
    text = stress.expand(deck(name), qcml_cells())
    assert not any(line.startswith(stress.MARKER) for line in text.splitlines())
    assert "let felane_pair" in text


@pytest.mark.parametrize("name", QCML_DECKS)
def test_qcml_deck_searches_every_latch_and_mirror_device(name):
    searches, missing = unsearched(deck(name), qcml_cells(), QCML_CELLS)
    assert searches == set(stress.SEARCHES)
    assert missing == []


def test_qcml_clock_switches_are_searched_on_all_three_pairs():
    # Vgs, Vds and Vgd of both clock switches, and no pair with the bulk
    text = stress.expand(deck(QCML_DECKS[1]), qcml_cells())
    for switch, gate in (("xmck", "ck"), ("xmckn", "ck_n")):
        source = "xdut.tail"
        drain = "xdut.data" if switch == "xmck" else "xdut.hold"
        assert "vecmax(abs(v(%s) - v(%s)))" % (gate, source) in text
        assert "vecmax(abs(v(%s) - v(%s)))" % (drain, source) in text
        assert "vecmax(abs(v(%s) - v(%s)))" % (gate, drain) in text
        assert "vecmax(abs(v(%s) - 0))" % gate not in text


def test_qcml_latch_left_out_of_the_bias_off_search_is_found():
    text = deck(QCML_DECKS[1]).replace("mos_off_v xdrv xdut xbias", "mos_off_v xdrv xbias")
    assert unsearched(text, qcml_cells(), QCML_CELLS)[1] == [("mos_off_v", "xdut")]


def test_qcml_deck_on_a_netlist_without_the_latch_fails():
    text = open(os.path.join(ROOT, "cells", "bias_mirror.spice")).read()
    with pytest.raises(stress.StressError, match="no subcircuit qcml_latch"):
        stress.expand(deck(QCML_DECKS[0]), text)


def test_qcml_deck_with_a_coarse_step_fails():
    text = deck(QCML_DECKS[2]).replace("tran 1p 60n 0 1p", "tran 1p 60n 0 20p")
    with pytest.raises(stress.StressError, match="largest step"):
        stress.expand(text, qcml_cells())
