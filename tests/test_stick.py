# ----------------------------------------------------------------------------
# tests/test_stick.py
# Stick reader: tracks, repeats, grid, reserved tracks and clearances
# ----------------------------------------------------------------------------

import os

import pytest

from conftest import CASES
from felane import template
from felane.layout import rules, stick


def case(name):
    return os.path.join(CASES, name + ".toml")


def minimal(**entries):
    """A stick as plain data, checked as the reader would."""
    data = {"_path": "inline.toml", "cell": "inline", "kit": "ihp-sg13g2", "sites": 30,
            "ports": ["VBN", "VCC", "VEE"], "rows": {"row": 3.8}}
    data.update(entries)
    stick.check(data)
    return data


def refused(words, **entries):
    with pytest.raises(stick.StickError) as caught:
        minimal(**entries)
    assert words in str(caught.value)
    return str(caught.value)


# ----------------------------------------------------------------------------
# Wires on tracks
# ----------------------------------------------------------------------------

def test_wire_width_grows_by_pitch():
    assert template.wire_width("Metal3", 1) == pytest.approx(0.20)
    assert template.wire_width("Metal3", 2) == pytest.approx(0.62)
    assert template.wire_width("Metal2", 3) == pytest.approx(1.16)
    assert template.wire_width("TopMetal1", 1) == pytest.approx(1.64)


def test_wire_box_vertical_and_horizontal():
    vertical = stick.wire_box({"layer": "Metal2", "track": 6, "tracks": 3, "span": [6.73, 9.6]})
    assert vertical == pytest.approx((2.78, 6.73, 3.94, 9.6))
    horizontal = stick.wire_box({"layer": "Metal3", "track": 16, "tracks": 2, "span": [1.25, 10.27]})
    assert horizontal == pytest.approx((1.25, 6.62, 10.27, 7.24))


def test_topmetal_track_offset():
    assert template.track_position("TopMetal1", 2) == pytest.approx(8.20)


def test_wire_on_untracked_layer_refused():
    refused("layer Metal1 has no tracks", wire=[{"net": "P", "layer": "Metal1", "track": 5, "span": [1.0, 2.0]}])


def test_rect_above_metal1_refused():
    refused("can't take a rectangle", rect=[{"net": "P", "layer": "Metal2", "box": [1.0, 1.0, 2.0, 2.0]}])


def test_old_strap_entry_refused():
    refused("unknown key", strap=[{"net": "P", "layer": "Metal2", "rect": [1.0, 1.0, 2.0, 2.0]}])


# ----------------------------------------------------------------------------
# Manufacturing grid
# ----------------------------------------------------------------------------

def test_off_grid_case_names_entry():
    path = case("stick_off_grid")
    with pytest.raises(stick.StickError) as caught:
        stick.load(path)
    assert str(caught.value) == path + ": wire 1 (P): 5.002 um is off the 0.005 um manufacturing grid"


@pytest.mark.parametrize("value, good", [(5.005, True), (5.004, False), (5.006, False), (0.0, True)])
def test_grid_edge(value, good):
    if good:
        stick.check_grid("inline.toml", "entry", value)
    else:
        with pytest.raises(stick.StickError, match="off the 0.005 um"):
            stick.check_grid("inline.toml", "entry", value)


def test_off_grid_row_refused():
    data = {"_path": "inline.toml", "cell": "inline", "kit": "ihp-sg13g2", "sites": 30,
            "ports": [], "rows": {"pair": 10.001}}
    with pytest.raises(stick.StickError, match="row pair: 10.001 um is off"):
        stick.check(data)


# ----------------------------------------------------------------------------
# Reserved template tracks
# ----------------------------------------------------------------------------

def test_reserved_track_case_names_entry():
    path = case("stick_reserved_track")
    with pytest.raises(stick.StickError) as caught:
        stick.load(path)
    assert str(caught.value) == path + ": wire 1 (P): Metal3 track 9 is the template's VEE track"


def test_one_track_above_reserved_loads():
    stick.load(case("stick_beside_reserved_track"))


@pytest.mark.parametrize("track, owner", [(2, "VEE"), (70, "VCC"), (4, "VBN"), (7, "CK"), (8, "CK_N")])
def test_template_tracks_reserved(track, owner):
    refused("track %d is the template's %s track" % (track, owner),
            wire=[{"net": "P", "layer": "Metal3", "track": track, "span": [1.0, 2.0]}])


def test_own_net_may_use_reserved_track():
    minimal(wire=[{"net": "VCC", "layer": "Metal3", "track": 70, "span": [1.0, 2.0]}])


# ----------------------------------------------------------------------------
# Repeated entries
# ----------------------------------------------------------------------------

def strip_entries(items):
    return [{key: value for key, value in item.items() if key != "entry"} for item in items]


def test_array_expands_to_written_list():
    repeated = stick.load(case("stick_array"))
    written = stick.load(case("stick_array_written"))
    for kind in ("device", "rect", "via", "wire"):
        assert strip_entries(repeated[kind]) == strip_entries(written[kind]), kind


def test_repeat_needs_step():
    refused("needs step", wire=[{"net": "P", "count": 2, "layer": "Metal2", "track": 3, "span": [1.0, 2.0]}])


def test_per_copy_list_must_match_count():
    device = {"names": ["m1", "m2"], "pcell": "nmos", "params": {"w": "4u", "l": "0.5u", "ng": 2},
              "row": "row", "x": 0.41, "step": 6}
    refused("carries lists 3 values for 2 copies", device=[device],
            wire=[{"net": "P", "count": 2, "layer": "Metal2", "track": 3, "step": 6, "span": [1.0, 2.0],
                   "carries": [["m1.d"], ["m2.d"], ["m2.s"]]}])


def test_device_step_in_whole_sites():
    device = {"names": ["m1", "m2"], "pcell": "nmos", "params": {"w": "4u", "l": "0.5u", "ng": 2},
              "row": "row", "x": 0.41, "step": 5.5}
    refused("positive whole number of sites", device=[device])


# ----------------------------------------------------------------------------
# Vias and terminals
# ----------------------------------------------------------------------------

NMOS = {"name": "m1", "pcell": "nmos", "params": {"w": "4u", "l": "0.5u", "ng": 2}, "row": "row", "x": 0.41}


def test_via_needs_a_place():
    refused("track crossing", via=[{"net": "P", "layers": ["Metal2", "Metal3"], "column": 3}])


def test_unknown_terminal_refused():
    refused("nmos has terminals d, g, s",
            device=[dict(NMOS)], via=[{"net": "P", "layers": ["Metal1", "Metal2"], "at": "m1.c"}])


def test_carries_unknown_device_refused():
    refused("there is no device m9", device=[dict(NMOS)],
            wire=[{"net": "P", "layer": "Metal2", "track": 3, "span": [1.0, 2.0], "carries": ["m9.d"]}])


def test_carries_may_name_a_port():
    data = minimal(wire=[{"net": "VBN", "layer": "Metal2", "track": 3, "span": [1.0, 2.0], "carries": ["VBN"]}])
    assert data["wire"][0]["carries"] == ["VBN"]


def test_carries_of_a_name_that_is_no_port_refused():
    refused("there is no device Y", wire=[{"net": "Y", "layer": "Metal2", "track": 3, "span": [1.0, 2.0],
                                            "carries": ["Y"]}])


def test_at_may_not_name_a_port():
    refused("no terminal or named rect 'VBN'",
            via=[{"net": "VBN", "layers": ["Metal2", "Metal3"], "at": "VBN", "column": 3}])


def test_carries_kept_with_entry():
    data = minimal(device=[dict(NMOS)],
                   wire=[{"net": "tail", "layer": "Metal2", "track": 3, "span": [1.0, 2.0], "carries": ["m1.d"]}])
    assert data["wire"][0]["carries"] == ["m1.d"]


def test_via_centre_from_crossing_terminal_and_rail():
    data = minimal()
    crossing = {"entry": "via", "layers": ["Metal2", "Metal3"], "column": 7, "row": 16.5}
    assert stick.via_centre(crossing, {}, data) == pytest.approx((3.36, 6.93))
    terminal = {"entry": "via", "layers": ["Metal1", "Metal2"], "at": "q.c", "column": 7}
    assert stick.via_centre(terminal, {"q.c": (2.58, 11.01, 4.43, 11.25)}, data) == pytest.approx((3.36, 11.13))
    rail = {"entry": "via", "layers": ["Metal2", "Metal3"], "column": 7, "row": "VCC"}
    assert stick.via_centre(rail, {}, data) == pytest.approx((3.36, 29.925))
    top = {"entry": "via", "layers": ["Metal5", "TopMetal1"], "column": 2, "row": 68}
    assert stick.via_centre(top, {}, data) == pytest.approx((8.20, 28.56))


def test_metal1_keeps_its_own_via1_enclosure():
    shapes = dict(stick.via_shapes({"layers": ["Metal1", "Metal2"], "cuts": [3, 1],
                                    "enclose": {"Metal1": "x", "Metal2": "x"}}, (3.36, 11.17)))
    assert shapes["Metal1"][3] - shapes["Metal1"][1] == pytest.approx(0.19 + 2 * rules.THIN_ENCLOSURE["Metal1"])
    assert shapes["Metal2"][3] - shapes["Metal2"][1] == pytest.approx(0.19 + 2 * rules.THIN_ENCLOSURE["Metal2"])


# ----------------------------------------------------------------------------
# Clearances between nets
# ----------------------------------------------------------------------------

def claims_with(layer, first, second):
    claims = stick.Claims("inline.toml")
    claims.add(layer, first, "P", "first")
    claims.add(layer, second, "Q", "second")


def test_space_exactly_met_passes():
    claims_with("Metal2", (0.0, 0.0, 0.2, 3.0), (0.41, 0.0, 0.61, 3.0))


def test_space_just_short_fails():
    with pytest.raises(stick.StickError, match="second: net Q on Metal2 comes 0.205 um from net P"):
        claims_with("Metal2", (0.0, 0.0, 0.2, 3.0), (0.405, 0.0, 0.605, 3.0))


@pytest.mark.parametrize("run, needed", [(1.0, 0.21), (1.005, 0.24)])
def test_wide_rule_starts_past_one_micron_of_run(run, needed):
    wide = (0.0, 0.0, 5.0, 0.62)
    beside = (0.0, 0.84, run, 1.04)
    assert stick.clearance("Metal3", wide, beside) == pytest.approx((0.22, needed))


@pytest.mark.parametrize("width, needed", [(0.39, 0.21), (0.395, 0.24)])
def test_wide_rule_starts_past_0_39_um(width, needed):
    assert stick.clearance("Metal3", (0.0, 0.0, 5.0, width), (0.0, width + 0.22, 5.0, width + 0.42))[1] \
        == pytest.approx(needed)


def test_wide_rule_either_order():
    wide = (0.0, 0.0, 5.0, 0.62)
    narrow = (0.0, 0.84, 5.0, 1.04)
    assert stick.clearance("Metal3", wide, narrow) == stick.clearance("Metal3", narrow, wide)
    with pytest.raises(stick.StickError):
        claims_with("Metal3", wide, narrow)
    with pytest.raises(stick.StickError):
        claims_with("Metal3", narrow, wide)


def test_corner_gap_is_diagonal():
    gap, needed = stick.clearance("Metal2", (0.0, 0.0, 1.0, 1.0), (1.15, 1.15, 2.0, 2.0))
    assert gap == pytest.approx(0.2121, abs=1e-4)
    assert needed == pytest.approx(0.21)


def test_same_net_may_touch():
    claims = stick.Claims("inline.toml")
    claims.add("Metal2", (0.0, 0.0, 1.0, 1.0), "P", "first")
    claims.add("Metal2", (0.5, 0.5, 2.0, 2.0), "P", "second")


def test_template_claims_hold_rail_gap_tracks():
    claims = stick.template_claims({"sites": 30})
    owners = {owner for _, _, _, owner in claims}
    assert {"template track 2", "template track 70"} <= owners


# ----------------------------------------------------------------------------
# Malformed repeats and keys
# ----------------------------------------------------------------------------

RECT = {"layer": "Metal1", "box": [1.0, 1.0, 2.0, 2.0]}


@pytest.mark.parametrize("extra, words", [
    ({"net": "P", "nets": ["P", "Q"], "step": 6}, "not both"),
    ({"net": "P", "count": 0}, "count must be a positive whole number"),
    ({"net": "P", "count": 1.5}, "count must be a positive whole number"),
    ({"nets": [], "step": 6}, "at least one net"),
    ({"nets": ["P", "Q"], "step": 6, "name": "bar"}, "a name belongs to one rect"),
    ({"net": "P", "name": "q.c"}, "can't hold a dot"),
])
def test_malformed_rect_refused(extra, words):
    refused(words, rect=[dict(RECT, **extra)])


def test_empty_device_names_refused():
    device = {key: value for key, value in NMOS.items() if key != "name"}
    refused("names must list at least one name", device=[dict(device, names=[])])


def test_single_entry_takes_one_element_list():
    data = minimal(device=[dict(NMOS)],
                   wire=[{"net": "tail", "layer": "Metal2", "track": 3, "span": [1.0, 2.0], "carries": [["m1.d"]]}])
    assert data["wire"][0]["carries"] == ["m1.d"]


def test_enclose_outside_stack_refused():
    refused("enclose names Metal1, which is not a metal of this stack",
            via=[{"net": "P", "layers": ["Metal2", "Metal3"], "column": 3, "row": 20, "enclose": {"Metal1": "x"}}])


def test_column_is_no_rail():
    refused("column must be a track index, halves allowed",
            via=[{"net": "P", "layers": ["Metal2", "Metal3"], "column": "VCC", "row": 20}])


def test_output_must_be_port():
    refused("output Z is not a port", outputs=["Z"])


def test_bias_rail_must_be_boolean():
    refused("bias_rail must be true or false", bias_rail="no")


# ----------------------------------------------------------------------------
# Two-row cells
# ----------------------------------------------------------------------------

def two_rows(**entries):
    return minimal(site_rows=2, **entries)


def test_two_row_stick_loads():
    data = stick.load(case("stick_two_rows"))
    assert stick.cell_height(data) == pytest.approx(60.48)
    assert stick.cell_height(minimal()) == pytest.approx(30.24)


@pytest.mark.parametrize("rows", [0, 3, -1, 1.5, 2.0, True, "2", "two"])
def test_site_rows_other_than_one_or_two_refused(rows):
    message = refused("site_rows must be a whole number from 1 to 2", site_rows=rows)
    assert message.startswith("inline.toml: site_rows: ")


@pytest.mark.parametrize("rows, y, good", [
    (1, 30.24, True), (1, 30.245, False),
    (2, 60.48, True), (2, 60.485, False),
    (2, 0.0, True), (2, -0.005, False),
])
def test_row_origin_inside_cell(rows, y, good):
    entries = {"site_rows": rows, "rows": {"top": y}}
    if good:
        minimal(**entries)
    else:
        message = refused("lies outside the cell", **entries)
        assert "inline.toml: row top: origin y = %.3f um" % y in message


def test_wire_past_top_of_one_row_refused():
    refused("lies outside the cell (0, 0; 14.400, 30.240)",
            wire=[{"net": "A", "layer": "Metal2", "track": 10, "span": [20.0, 40.0]}])


def test_rails_of_two_rows():
    nets = [(net, round(y0, 4), round(y1, 4)) for net, y0, y1 in stick.rails(two_rows())]
    assert nets == [("VEE", 0.0, 0.63), ("VCC", 29.61, 30.87), ("VEE", 59.85, 60.48)]


def test_rails_of_one_row():
    nets = [(net, round(y0, 4), round(y1, 4)) for net, y0, y1 in stick.rails(minimal())]
    assert nets == [("VEE", 0.0, 0.63), ("VCC", 29.61, 30.24)]


def test_via_rows_of_two_rows():
    assert stick.rail_rows(two_rows()) == pytest.approx({"VEE": 0.315, "VCC": 30.24, "VEE_TOP": 60.165})
    assert stick.rail_rows(minimal()) == pytest.approx({"VEE": 0.315, "VCC": 29.925})
    via = {"entry": "via", "layers": ["Metal2", "Metal3"], "column": 7, "row": "VEE_TOP"}
    assert stick.via_centre(via, {}, two_rows()) == pytest.approx((3.36, 60.165))


def test_top_vee_row_refused_in_one_row():
    refused("row must be a track index, halves allowed or a rail name (VEE, VCC)",
            via=[{"net": "VEE", "layers": ["Metal2", "Metal3"], "column": 3, "row": "VEE_TOP"}])


@pytest.mark.parametrize("track, owner", [
    (4, "VBN"), (70, "VCC"), (74, "VCC"), (142, "VEE"), (140, "VBN"), (139, "VEE"), (141, "VEE"),
    (137, "CK"), (136, "CK_N"), (135, "VEE"), (138, "VEE"),
])
def test_upper_row_tracks_mirrored(track, owner):
    message = refused("track %d is the template's %s track" % (track, owner), site_rows=2,
                      wire=[{"net": "P", "layer": "Metal3", "track": track, "span": [1.0, 2.0]}])
    assert message.startswith("inline.toml: wire 1 (P): ")


def test_free_track_between_rows_loads():
    two_rows(wire=[{"net": "P", "layer": "Metal3", "track": 69, "span": [1.0, 2.0]},
                   {"net": "Q", "layer": "Metal3", "track": 75, "span": [1.0, 2.0]}])


CLOCK = {"net": "CK", "layer": "Metal3", "track": 137, "span": [0.48, 13.92]}


@pytest.mark.parametrize("track", [7, 137])
def test_clock_pin_on_either_row_of_two(track):
    data = {"ports": ["CK", "VBN", "VCC", "VEE"], "pin": [dict(CLOCK, track=track)]}
    two_rows(**data)


@pytest.mark.parametrize("span", [[0.475, 13.92], [0.48, 13.925]])
def test_upper_clock_pin_at_edge_refused(span):
    refused("clock pin must stop 0.48 um inside each cell edge", site_rows=2,
            ports=["CK", "VBN", "VCC", "VEE"], pin=[dict(CLOCK, span=span)])


def test_upper_clock_track_refused_in_one_row():
    refused("track 137 is not allowed for CK (allowed [7])",
            ports=["CK", "VBN", "VCC", "VEE"], pin=[dict(CLOCK)])


# ----------------------------------------------------------------------------
# Template shapes of two rows
# ----------------------------------------------------------------------------

def stitches(shapes, net, y):
    """Metal2 stitch pads of one rail, by their centre line."""
    return [box for layer, box, owner, _ in shapes
            if layer == "Metal2" and owner == net and abs((box[1] + box[3]) / 2 - y) < 1e-6]


def test_upper_row_mirrors_lower():
    shapes = [(layer, tuple(round(value, 4) for value in box), net, pin)
              for layer, box, net, pin in stick.template_shapes(two_rows())]
    lower = {shape for shape in shapes if shape[1][3] < 29.61}
    upper = {shape for shape in shapes if shape[1][1] > 30.87}
    mirrored = {(layer, (box[0], round(60.48 - box[3], 4), box[2], round(60.48 - box[1], 4)), net, pin)
                for layer, box, net, pin in lower}
    assert len(lower) > 20
    assert upper == mirrored


def test_one_row_shapes_stay_in_row():
    shapes = stick.template_shapes({"sites": 30})
    assert max(box[3] for _, box, _, _ in shapes) == pytest.approx(30.24)
    assert len(stitches(shapes, "VEE", 0.315)) == 15
    assert len(stitches(shapes, "VCC", 29.925)) == 15


@pytest.mark.parametrize("net, track, kept", [
    ("A", 10, 13),      # even track: stitches on tracks 9 and 11 left out
    ("A", 11, 14),      # odd track: its own stitch left out
    ("VCC", 10, 15),    # the rail's own net passes every stitch
])
def test_shared_rail_stitches_give_way(net, track, kept):
    data = two_rows(wire=[{"net": net, "layer": "Metal2", "track": track, "span": [20.0, 40.0]}])
    shapes = stick.template_shapes(data)
    assert len(stitches(shapes, "VCC", 30.24)) == kept
    assert len(stitches(shapes, "VEE", 0.315)) == 15
    assert len(stitches(shapes, "VEE", 60.165)) == 15


def test_stitch_left_out_just_inside_spacing():
    data = two_rows(wire=[{"net": "A", "layer": "Metal2", "track": 10, "span": [20.0, 40.0]}])
    # the wire spans x = 4.70 to 4.90 um
    clear = [("Metal2", (4.10, 30.05, 4.49, 30.43))]
    close = [("Metal2", (4.10, 30.05, 4.495, 30.43))]
    assert not stick.stitch_blocked(data, clear, "VCC")
    assert stick.stitch_blocked(data, close, "VCC")
    assert not stick.stitch_blocked(data, close, "A")


def test_stitch_below_a_crossing_wire_kept():
    data = two_rows(wire=[{"net": "A", "layer": "Metal2", "track": 10, "span": [30.64, 40.0]}])
    # the pad ends at y = 30.43, 0.21 um below the wire
    assert not stick.stitch_blocked(data, [("Metal2", (4.61, 30.05, 4.99, 30.43))], "VCC")
    data = two_rows(wire=[{"net": "A", "layer": "Metal2", "track": 10, "span": [30.635, 40.0]}])
    assert stick.stitch_blocked(data, [("Metal2", (4.61, 30.05, 4.99, 30.43))], "VCC")
