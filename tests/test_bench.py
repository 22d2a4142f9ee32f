# ----------------------------------------------------------------------------
# tests/test_bench.py
# Bench runner, figure parsing and judging
# ----------------------------------------------------------------------------

import os
import shutil

import pytest

from conftest import CASES, ROOT
from felane.characterise import bench

CONFIG = os.path.join(ROOT, "felane", "characterise", "benches.toml")
MOS = os.path.join(CASES, "bench_mos.toml")


def limit_bench(**limit):
    limit.setdefault("figure", "swing_mv")
    return {"b": {"cases": {"tt": {}, "slow": {}}, "limit": [limit], "figures": ["swing_mv"]}}


def one_row(limit, values, pending=()):
    results = {"b": {"tt": {"swing_mv": values}, "slow": {"swing_mv": [250.0]}}}
    rows = bench.judge(limit_bench(cases=["tt"], **limit), [], results, set(pending))
    assert len(rows) == 1
    return rows[0]


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_project_benches_load():
    benches, crosses = bench.load_config(CONFIG)
    assert {"cml_buf_x1_levels", "cml_buf_x1_bias_off", "cml_buf_x1_delay"} <= set(benches)
    assert all(cross["within"] > 0 for cross in crosses)


def test_missing_config_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.load_config(str(tmp_path / "none.toml"))


def test_garbled_config_fails():
    with pytest.raises(bench.BenchError, match="not valid TOML"):
        bench.load_config(os.path.join(CASES, "bench_garbled.toml"))


def test_unknown_corner_refused():
    with pytest.raises(bench.BenchError, match="corner nokit is not one of"):
        bench.load_config(os.path.join(CASES, "bench_nokit_corner.toml"))


def test_limit_on_unprinted_figure_refused(tmp_path):
    text = open(MOS).read().replace('[[bench.limit]]\nfigure = "mos_v"', '[[bench.limit]]\nfigure = "mos_w"')
    path = tmp_path / "unprinted.toml"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match="limit on mos_w, which the bench does not print"):
        bench.load_config(str(path))


def test_cross_naming_no_figure_refused(tmp_path):
    path = tmp_path / "cross.toml"
    path.write_text(open(MOS).read() + '\n[[cross]]\nname = "c"\nfigure = "mos:second:mos_v"\n'
                    'against = "mos:third:mos_v"\nwithin = 0.1\n')
    with pytest.raises(bench.BenchError, match="names no bench figure"):
        bench.load_config(str(path))


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_repeated_figure_keeps_every_value():
    text = "swing_mv = 280.1\nother = 3\nswing_mv = 276.5 at= 5e-9\n"
    assert bench.parse_output(text, ["swing_mv"], "case") == {"swing_mv": [280.1, 276.5]}


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="no value for delay_ps"):
        bench.parse_output("swing_mv = 280\n", ["swing_mv", "delay_ps"], "case")


def test_empty_figure_fails():
    with pytest.raises(bench.BenchError, match="no value for swing_mv"):
        bench.parse_output("swing_mv = \n", ["swing_mv"], "case")


@pytest.mark.parametrize("printed", ["nan", "inf", "$&swing"])
def test_garbled_figure_fails(printed):
    with pytest.raises(bench.BenchError, match="swing_mv"):
        bench.parse_output("swing_mv = %s\n" % printed, ["swing_mv"], "case")


@pytest.mark.parametrize("line", ["Error: measure  d_rise  trig(TRIG) : no such vector",
                                  " meas tran y_low find v(y) at=6.08n failed!"])
def test_ngspice_error_fails(line):
    with pytest.raises(bench.BenchError, match="ngspice reports"):
        bench.parse_output("swing_mv = 280\n%s\n" % line, ["swing_mv"], "case")


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, met", [(25.0, True), (24.99, False)])
def test_least_margin(value, met):
    assert one_row({"min": 25}, [value])["met"] is met


@pytest.mark.parametrize("value, met", [(320.0, True), (320.01, False), (199.99, False)])
def test_swing_window(value, met):
    assert one_row({"min": 200, "max": 320}, [value])["met"] is met


@pytest.mark.parametrize("values", [[310.0, 321.0], [321.0, 310.0]])
def test_highest_value_judged_in_either_order(values):
    row = one_row({"max": 320}, values)
    assert (row["value"], row["met"]) == (321.0, False)


@pytest.mark.parametrize("values", [[30.0, 24.0], [24.0, 30.0]])
def test_lowest_value_judged_in_either_order(values):
    row = one_row({"min": 25}, values)
    assert (row["value"], row["met"]) == (24.0, False)


def test_listed_miss_passes():
    row = one_row({"max": 320}, [323.0], pending=["bench:b:tt:swing_mv"])
    assert not row["met"] and row["ok"]


def test_listed_figure_that_meets_fails():
    row = one_row({"max": 320}, [300.0], pending=["bench:b:tt:swing_mv"])
    assert row["met"] and not row["ok"]


def test_listed_row_of_unknown_bench_fails():
    results = {"b": {"tt": {"swing_mv": [250.0]}, "slow": {"swing_mv": [250.0]}}}
    rows = bench.judge(limit_bench(max=320), [], results, {"bench:nobench:tt:swing_mv"})
    stale = [row for row in rows if row["key"] == "bench:nobench:tt:swing_mv"]
    assert stale and not stale[0]["ok"]


@pytest.mark.parametrize("against, met", [(1.6649, True), (1.6651, False)])
def test_cross_check_tolerance(against, met):
    results = {"b": {"tt": {"swing_mv": [1.660]}, "slow": {"swing_mv": [against]}}}
    cross = {"name": "c", "figure": "b:tt:swing_mv", "against": "b:slow:swing_mv", "within": 0.005}
    rows = bench.judge(limit_bench(max=1e9), [cross], results, set())
    assert [row["met"] for row in rows if row["key"] == "cross:c"] == [met]


def test_cross_check_of_repeated_figure_refused():
    results = {"b": {"tt": {"swing_mv": [1.0, 2.0]}, "slow": {"swing_mv": [1.0]}}}
    cross = {"name": "c", "figure": "b:tt:swing_mv", "against": "b:slow:swing_mv", "within": 0.1}
    with pytest.raises(bench.BenchError, match="has 2 values, not one"):
        bench.judge(limit_bench(max=1e9), [cross], results, set())


def test_pending_reads_only_bench_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows\nbench:stress   not built\nbench:b:tt:swing_mv  323 mV\ncross:c  off\n"
                    "felane:spec:x_*  open\n")
    assert bench.read_pending(str(path)) == {"bench:b:tt:swing_mv", "cross:c"}


def test_missing_pending_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.read_pending(str(tmp_path / "pending"))


# ----------------------------------------------------------------------------
# Highest sg13_lv_nmos terminal pair
# ----------------------------------------------------------------------------

def test_marker_maps_ports_and_inner_nodes():
    deck = "xa d1 g1 d2 g2 s 0 case_pair\n.control\n*@ mos_max mos_v xa\n.endc\n"
    text = bench.expand(deck, [open(os.path.join(CASES, "bench_mos.spice")).read()])
    assert "let felane_pair = vecmax(abs(v(d1) - v(g1)))" in text
    assert "let felane_pair = vecmax(abs(v(g2) - 0))" in text
    assert text.count("let felane_pair") == 12
    assert 'echo "mos_v = $&mos_v"' in text


def test_marker_on_unknown_instance_fails():
    with pytest.raises(bench.BenchError, match="no instance xb"):
        bench.expand("xa d1 g1 d2 g2 s 0 case_pair\n*@ mos_max mos_v xb\n",
                     [open(os.path.join(CASES, "bench_mos.spice")).read()])


def test_marker_on_cell_without_mos_fails():
    netlist = ".subckt bare A B\nxr A B B rppd w=1u l=1u\n.ends\n"
    with pytest.raises(bench.BenchError, match="holds no sg13_lv_nmos"):
        bench.expand("xa n1 n2 bare\n*@ mos_max mos_v xa\n", [netlist])


def run_mos(tmp_path, names):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    benches, _ = bench.load_config(MOS)
    selected = {name: benches[name] for name in names}
    return bench.run(selected, str(tmp_path), 2)


def test_highest_pair_against_hand_values(tmp_path):
    # second: gate 2 at 1.4 V against bulk; first: drain 1 at 1.2 V against bulk
    results = run_mos(tmp_path, ["mos"])["mos"]
    assert results["second"]["mos_v"] == [pytest.approx(1.4, abs=1e-6)]
    assert results["first"]["mos_v"] == [pytest.approx(1.2, abs=1e-6)]
    benches, _ = bench.load_config(MOS)
    rows = bench.judge({"mos": benches["mos"]}, [], {"mos": results}, set())
    assert [(row["key"], row["met"]) for row in rows] == [("bench:mos:second:mos_v", False),
                                                          ("bench:mos:first:mos_v", True)]


def test_broken_deck_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="broken, case tt"):
        run_mos(tmp_path, ["broken"])


def test_cross_check_of_bench_left_out_is_marked_not_run():
    results = {"b": {"tt": {"swing_mv": [1.0]}, "slow": {"swing_mv": [1.0]}}}
    cross = {"name": "c", "figure": "b:tt:swing_mv", "against": "other:tt:x", "within": 0.1}
    rows = bench.judge(limit_bench(max=1e9), [cross], results, set())
    assert [row.get("skipped") for row in rows if row["key"] == "cross:c"] == [True]


def test_case_without_vbe_leaves_it_undefined():
    # bench_mos.sp uses no vbe; a deck that did would stop at the missing parameter
    benches, _ = bench.load_config(MOS)
    text = bench.header(benches["mos"], benches["mos"]["cases"]["first"])
    assert ".param vcc = 1" in text and "vbe" not in text


@pytest.mark.xfail(strict=True, reason="listed miss: mos_max searches only the devices written directly in "
                                       "the instance's subcircuit, not those of subcircuits inside it")
def test_marker_reaches_nested_subcircuits():
    netlist = (".subckt slice D G S B\nxm D G S B sg13_lv_nmos w=1u l=0.5u ng=1\n.ends\n"
               ".subckt outer D G VEE\nxs D G VEE VEE slice\n.ends\n")
    text = bench.expand("xa d g 0 outer\n*@ mos_max mos_v xa\n", [netlist])
    assert "v(xa.xs.d)" in text or "v(d)" in text
