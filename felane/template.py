# ----------------------------------------------------------------------------
# felane/template.py
# Lane template numbers for IHP SG13G2
# ----------------------------------------------------------------------------
#
# Plain module with no imports beyond the standard library, so that the
# layout converter (KLayout's Python), the LEF writer and the document
# generator all read the same numbers.

KIT = "ihp-sg13g2"

# ----------------------------------------------------------------------------
# Tracks and wires, from the kit's technology LEF
# ----------------------------------------------------------------------------

TRACK_PITCH = {
    "Metal1":    0.42,
    "Metal2":    0.48,
    "Metal3":    0.42,
    "Metal4":    0.48,
    "Metal5":    0.42,
    "TopMetal1": 3.28,
}
TRACK_OFFSET = {
    "Metal1":    0.0,
    "Metal2":    0.0,
    "Metal3":    0.0,
    "Metal4":    0.0,
    "Metal5":    0.0,
    "TopMetal1": 1.64,
}
LAYER_DIRECTION = {
    "Metal1":    "horizontal",
    "Metal2":    "vertical",
    "Metal3":    "horizontal",
    "Metal4":    "vertical",
    "Metal5":    "horizontal",
    "TopMetal1": "vertical",
}

# Width of a one-track wire; a wire of n tracks is (n - 1) pitches wider.
WIRE_WIDTH = {
    "Metal2":    0.20,
    "Metal3":    0.20,
    "Metal4":    0.20,
    "Metal5":    0.20,
    "TopMetal1": 1.64,
}
TRACK_LAYERS = tuple(WIRE_WIDTH)
MANUFACTURING_GRID = 0.005

# ----------------------------------------------------------------------------
# Site, lane and row
# ----------------------------------------------------------------------------

SITE_NAME     = "LaneSite"
SITE_WIDTH    = 0.48
SITE_HEIGHT   = 30.24          # 72 Metal1 tracks, 8 kit rows
LANE_SITES    = 30
LANE_PITCH    = 14.40          # every lane cell is exactly this wide
LANE_ROWS     = ("preamp", "follower", "latch", "latch")
LANE_HEIGHT   = 120.96
ROW_ORIENT    = ("R0", "MX")   # alternating, so neighbouring rows share a rail
CELL_ROWS_MAX = 2              # a two-row cell is a block-class macro
CELL_CLASS    = {1: "CORE", 2: "BLOCK"}

# ----------------------------------------------------------------------------
# Supply rails
# ----------------------------------------------------------------------------

# Each rail is centred on the row edge, so a cell holds half its width.
RAIL_WIDTH        = 1.26
RAIL_LAYERS       = ("Metal1", "Metal3")
RAIL_STITCH_PITCH = 0.96       # Via1 and Via2 stacks along the rail
RAIL_STITCH_START = 0.48
RAIL_NET_BOTTOM   = "VEE"
RAIL_NET_TOP      = "VCC"

# Metal3 tracks whose wire would sit 0.11 um from a rail, closer than M3.b
RAIL_GAP_TRACKS   = {2: RAIL_NET_BOTTOM, 70: RAIL_NET_TOP}

# ----------------------------------------------------------------------------
# Bias rail and clock tracks (Metal3, horizontal)
# ----------------------------------------------------------------------------

BIAS_NET          = "VBN"
BIAS_TRACK        = 4          # y = 1.68 um
BIAS_GUARD_TRACKS = (3, 5)     # VEE on both sides
BIAS_LAYER        = "Metal3"
CLOCK_TRACKS      = {"CK": 7, "CK_N": 8}
CLOCK_GUARD_TRACKS = (6, 9)
CLOCK_EDGE_INSET_TRACKS = 1    # clock pins stop one track inside each edge

# ----------------------------------------------------------------------------
# Data pin tracks (Metal2, vertical)
# ----------------------------------------------------------------------------

DATA_LAYER = "Metal2"
DATA_TRACKS = {
    "A": 10, "A_N": 12,
    "Y": 17, "Y_N": 19,
    "R": 3, "R_N": 5,
    "D": 10, "D_N": 12,            # latch data in, on the input tracks
    "Q": 17, "Q_N": 19,            # latch data out, on the output tracks
}

# Layers a cell may draw on; Metal4 and up are kept for lane wiring,
# clock spines and the supply grid.
CELL_METALS = ("Metal1", "Metal2", "Metal3")

# ----------------------------------------------------------------------------
# Supply grid
# ----------------------------------------------------------------------------

GRID_LAYER = "TopMetal1"       # VCC and VEE straps over every lane boundary

# ----------------------------------------------------------------------------
# Tail slice
# ----------------------------------------------------------------------------

SLICE_CURRENT_MA       = 0.25
SLICE_VDSAT_MAX_V      = 0.25
SLICE_DEGENERATION_V   = 0.10
SLICE_FOLLOWER_NODE_V  = 1.3   # above this a series rppd drop is added
SLICE_FOLLOWER_VDS_MAX = 1.2

# ----------------------------------------------------------------------------
# Device pitch and taps
# ----------------------------------------------------------------------------

NPN_PITCH_X    = 4.5           # least side-by-side centre spacing that passes
NPN_PITCH_Y    = 5.5           # least one-above-the-other spacing that passes
NPN_PITCH_X_FAIL = 4.2
NPN_PITCH_Y_FAIL = 5.0
NPN_PER_ROW    = 2
TAP_MAX_DISTANCE_UM = 20.0     # LU.b
LANE_TAP_MAX_LANES  = 8        # lane_tap at both row ends and at least this often

# ----------------------------------------------------------------------------
# Derived values
# ----------------------------------------------------------------------------


def track_position(layer, track):
    """Centre line of a routing track, in um from the cell origin."""
    return round(TRACK_OFFSET[layer] + track * TRACK_PITCH[layer], 4)


def wire_width(layer, tracks=1):
    """Width of a wire that takes a number of neighbouring tracks."""
    return round((tracks - 1) * TRACK_PITCH[layer] + WIRE_WIDTH[layer], 4)


def wire_centre(layer, track, tracks=1):
    """Centre line of a wire whose lowest track is the one given."""
    return track_position(layer, track + (tracks - 1) / 2)


def rail_inner_width():
    """Part of a rail that lies inside one cell."""
    return RAIL_WIDTH / 2


def cell_height(rows=1):
    return round(rows * SITE_HEIGHT, 4)


def edge_nets(rows=1):
    """Supply net on each row edge of a cell, bottom up."""
    return [RAIL_NET_BOTTOM if edge % 2 == 0 else RAIL_NET_TOP for edge in range(rows + 1)]


def row_track(track, row):
    """Cell Metal3 track of a one-row track in one row of a taller cell.

    Odd rows are mirrored, as the MX rows of a lane are.
    """
    if row % 2 == 0:
        return row * ROW_TRACKS + track
    return (row + 1) * ROW_TRACKS - track


ROW_TRACKS = round(SITE_HEIGHT / TRACK_PITCH["Metal1"])
