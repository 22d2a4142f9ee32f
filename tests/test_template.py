# ----------------------------------------------------------------------------
# tests/test_template.py
# Lane template numbers agree with each other
# ----------------------------------------------------------------------------

import pytest

from felane import template


def test_lane_pitch_is_whole_sites():
    assert template.LANE_SITES * template.SITE_WIDTH == pytest.approx(template.LANE_PITCH)


def test_row_height_is_whole_tracks():
    assert template.ROW_TRACKS * template.TRACK_PITCH["Metal1"] == pytest.approx(template.SITE_HEIGHT)
    assert template.ROW_TRACKS == 72


def test_lane_height():
    assert len(template.LANE_ROWS) * template.SITE_HEIGHT == pytest.approx(template.LANE_HEIGHT)


def test_bias_rail_between_guards():
    assert template.track_position("Metal3", template.BIAS_TRACK) == pytest.approx(1.68)
    low, high = template.BIAS_GUARD_TRACKS
    assert low < template.BIAS_TRACK < high


def test_data_tracks_inside_lane():
    for track in template.DATA_TRACKS.values():
        x = template.track_position("Metal2", track)
        assert 0 < x < template.LANE_PITCH


def test_clock_tracks_clear_of_bias():
    used = {template.BIAS_TRACK, *template.BIAS_GUARD_TRACKS}
    assert not used & {*template.CLOCK_TRACKS.values(), *template.CLOCK_GUARD_TRACKS}


def test_metal3_rows_match_metal1_rows():
    assert template.TRACK_PITCH["Metal3"] == template.TRACK_PITCH["Metal1"]


@pytest.mark.parametrize("track, row, cell_track", [(4, 0, 4), (4, 1, 140), (70, 1, 74), (2, 1, 142), (7, 1, 137)])
def test_upper_row_tracks_mirrored(track, row, cell_track):
    assert template.row_track(track, row) == cell_track


def test_upper_bias_rail_mirrors_lower():
    upper = template.track_position("Metal3", template.row_track(template.BIAS_TRACK, 1))
    assert upper == pytest.approx(template.cell_height(2) - 1.68)


def test_edge_nets():
    assert template.edge_nets(1) == ["VEE", "VCC"]
    assert template.edge_nets(2) == ["VEE", "VCC", "VEE"]
    assert template.cell_height(2) == pytest.approx(60.48)
    assert template.CELL_CLASS == {1: "CORE", 2: "BLOCK"}


def test_page_states_two_row_class():
    from felane import template_doc
    section = " ".join(template_doc.page().split("6 Two-row block cells")[1].split())
    for words in ("CLASS BLOCK and SIZE 14.40 BY 60.48", "y = 30.24 um", "tracks 4 and 140",
                  "CK on 7 and 137, CK_N on 8 and 136", "stop 1 track inside each cell edge"):
        assert words in section
