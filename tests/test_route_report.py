# ----------------------------------------------------------------------------
# tests/test_route_report.py
# Routed block summary on a routed case and on broken ones
# ----------------------------------------------------------------------------

import os
import re

import pytest

from conftest import CASES
from felane.layout import route_report

CELLS = ["cml_buf_x1", "lane_tap"]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


LOG  = case("route_case.log")
DEF  = case("route_case.def")
PINS = case("route_case_pins.txt")


def summary(log=LOG, drc="", def_text=DEF, pins=PINS, cells=CELLS):
    return route_report.report(log, drc, def_text, pins, cells)


def final_line(log, pattern, replacement):
    """Change a line of the router's final summary only."""
    head, tail = log.split("[INFO DRT-0198] Complete detail routing.")
    changed = re.sub(pattern, replacement, tail, count=1, flags=re.M)
    assert changed != tail
    return head + "[INFO DRT-0198] Complete detail routing." + changed


# ----------------------------------------------------------------------------
# Routed case
# ----------------------------------------------------------------------------


def test_routed_case():
    text = summary()
    assert "instances       10 (cml_buf_x1 6, lane_tap 4)" in text
    assert "access points   34 cell pins, 0 without" in text
    assert "wire length     620 um (Metal2 69, Metal3 327, Metal4 223)" in text
    assert "vias            35 (Via2 26, Via3 9)" in text


def test_def_count_matches_router():
    layer_um, cuts = route_report.def_wiring(DEF)
    assert sum(layer_um.values()) == pytest.approx(620.34, abs=0.01)
    assert cuts["Via2"] == 26 and cuts["Via3"] == 9


# ----------------------------------------------------------------------------
# Access points and violations
# ----------------------------------------------------------------------------


def test_pin_without_access_point_refused():
    log = LOG.replace("#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = 1")
    with pytest.raises(route_report.RouteError, match="1 cell pins have no access point"):
        summary(log=log)


def test_no_access_point_error_refused():
    log = LOG + "[ERROR DRT-0073] No access point for buf0/Y (cml_buf_x1).\n"
    with pytest.raises(route_report.RouteError, match="DRT-0073"):
        summary(log=log)


def test_violation_refused():
    drc = "violation type: Short\n\tsrcs: net s0 net s1\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal3\n"
    with pytest.raises(route_report.RouteError, match="1 violations"):
        summary(drc=drc)


def test_garbled_violation_report_refused():
    with pytest.raises(route_report.RouteError, match="unread text"):
        summary(drc="no report\n")


# ----------------------------------------------------------------------------
# Missing or garbled router log
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("old, new, message", [
    ("[INFO DRT-0198] Complete detail routing.", "", "0 lines"),
    ("#stdCellPinCnt", "#stdCellPins", "stdCellPinCnt"),
    ("#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = none", "stdCellPinNoAp is 'none'"),
])
def test_garbled_log_refused(old, new, message):
    with pytest.raises(route_report.RouteError, match=message):
        summary(log=LOG.replace(old, new))


def test_empty_log_refused():
    with pytest.raises(route_report.RouteError):
        summary(log="")


def test_up_via_summary_that_does_not_add_up_refused():
    log = final_line(LOG, r"^    Metal3     9$", "    Metal3     8")
    with pytest.raises(route_report.RouteError, match="adds to 34"):
        summary(log=log)


def test_garbled_up_via_line_refused():
    log = final_line(LOG, r"^    Metal3     9$", "    Metal3     nine")
    with pytest.raises(route_report.RouteError, match="up-via"):
        summary(log=log)


def test_missing_file_refused(tmp_path):
    assert route_report.main(["--log", str(tmp_path / "none.log"), "--drc", str(tmp_path / "none.rpt"),
                              "--def", str(tmp_path / "none.def"), "--pins", str(tmp_path / "none.txt"),
                              "--cells", "cml_buf_x1", "--out", str(tmp_path / "out.txt")]) == 1
    assert not (tmp_path / "out.txt").exists()


# ----------------------------------------------------------------------------
# Second count from the DEF
# ----------------------------------------------------------------------------


def test_doubled_wire_length_refused():
    log = final_line(LOG, r"^Total wire length = 620 um\.$", "Total wire length = 1240 um.")
    with pytest.raises(route_report.RouteError, match="router 1240 um, DEF 620.3 um"):
        summary(log=log)


def test_total_just_inside_and_past_tolerance():
    # DEF 620.34 um; 1% is 6.2 um
    inside = final_line(LOG, r"^Total wire length = 620 um\.$", "Total wire length = 626 um.")
    past = final_line(LOG, r"^Total wire length = 620 um\.$", "Total wire length = 627 um.")
    summary(log=inside)
    with pytest.raises(route_report.RouteError, match="router 627 um"):
        summary(log=past)


def test_layer_just_inside_and_past_tolerance():
    # DEF Metal3 327.48 um; 1% is 3.27 um
    inside = final_line(LOG, r"^Total wire length on LAYER Metal3 = 327 um\.$",
                        "Total wire length on LAYER Metal3 = 330 um.")
    past = final_line(LOG, r"^Total wire length on LAYER Metal3 = 327 um\.$",
                      "Total wire length on LAYER Metal3 = 331 um.")
    summary(log=inside)
    with pytest.raises(route_report.RouteError, match="on Metal3"):
        summary(log=past)


def test_swapped_layers_refused():
    log = final_line(LOG, r"^Total wire length on LAYER Metal3 = 327 um\.$",
                     "Total wire length on LAYER Metal3 = 223 um.")
    log = final_line(log, r"^Total wire length on LAYER Metal4 = 223 um\.$",
                     "Total wire length on LAYER Metal4 = 327 um.")
    with pytest.raises(route_report.RouteError, match="on Metal3"):
        summary(log=log)


def test_via_moved_to_another_cut_refused():
    log = final_line(LOG, r"^    Metal2    26$", "    Metal2    25")
    log = final_line(log, r"^    Metal3     9$", "    Metal3    10")
    with pytest.raises(route_report.RouteError, match="Via2 vias: router 25, DEF 26"):
        summary(log=log)


def test_def_without_nets_refused():
    with pytest.raises(route_report.RouteError, match="no UNITS or NETS"):
        summary(def_text=DEF.replace("NETS 15 ;", "NETWORK 15 ;"))


@pytest.mark.parametrize("old, new", [
    ("( 44160 15120 0 ) ( * 19320 )", "( * 15120 0 ) ( * 19320 )"),
    ("( 44160 15120 0 ) ( * 19320 )", "( 44.16 15120 0 ) ( * 19320 )"),
])
def test_def_garbled_point_refused(old, new):
    assert old in DEF
    with pytest.raises(route_report.RouteError, match="DEF: point"):
        summary(def_text=DEF.replace(old, new))


def test_def_via_without_cut_layer_refused():
    with pytest.raises(route_report.RouteError, match="no cut layer"):
        summary(def_text=DEF.replace("Via2_YX", "StackXY", 1))


# ----------------------------------------------------------------------------
# Pin table
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("old, new, message", [
    ("buf0 cml_buf_x1 A A 1 1", "buf0 cml_buf_x1 A - 0 0", "buf0/A .* on no net"),
    ("buf0 cml_buf_x1 A A 1 1", "buf0 cml_buf_x1 A A 1 0", "alone on net A"),
    ("buf0 cml_buf_x1 A A 1 1", "buf0 cml_buf_x1 A", "pin table: line"),
])
def test_bad_pin_line_refused(old, new, message):
    with pytest.raises(route_report.RouteError, match=message):
        summary(pins=PINS.replace(old, new))


def test_row_cell_left_out_refused():
    with pytest.raises(route_report.RouteError, match="no instance of bias_mirror"):
        summary(cells=CELLS + ["bias_mirror"])


def test_empty_pin_table_refused():
    with pytest.raises(route_report.RouteError, match="no pins"):
        summary(pins="# instance cell pin net instance_pins block_pins\n")
