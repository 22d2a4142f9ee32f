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
