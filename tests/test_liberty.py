# ----------------------------------------------------------------------------
# tests/test_liberty.py
# Characteriser measurements, Liberty files and Verilog models
# ----------------------------------------------------------------------------

import math
import os
import tomllib

import pytest

from conftest import CASES, ROOT
from felane.characterise import liberty, verilog

LIMITS = os.path.join(ROOT, "signoff", "felane.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "felane.toml")
CORNERS = ("tt", "slow", "fast")
STEP = 0.25e-12
END = 2.12e-9
LOW, HIGH = 1.62, 1.87


def case(name):
    return os.path.join(CASES, name)


def committed_lib(corner):
    return os.path.join(ROOT, "lib", "felane_%s.lib" % corner)


# ----------------------------------------------------------------------------
# Synthetic waves
# ----------------------------------------------------------------------------

def times():
    return [index * STEP for index in range(int(round(END / STEP)) + 1)]


def drive(rising=True, start=50e-12, length=20e-12):
    low, high = (LOW, HIGH) if rising else (HIGH, LOW)
    return [low if moment <= start else high if moment >= start + length
            else low + (high - low) * (moment - start) / length for moment in times()]


def output(middle, swing=0.26, tau=1.5e-12, before=1.64, drift=0.0):
    """A logistic edge centred on middle, with a straight drift over the last 200 ps."""
    values = []
    for moment in times():
        value = before + swing / (1 + math.exp(min(-(moment - middle) / tau, 700)))
        if moment > END - 200e-12:
            value += drift * (moment - (END - 200e-12)) / 200e-12
        values.append(value)
    return values


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_delay_and_slew_of_a_known_edge():
    found = liberty.edge(times(), drive(), output(65e-12), 50e-12, True)
    assert found.delay == pytest.approx(5e-12, abs=0.01e-12)
    assert found.slew == pytest.approx(2 * 1.5e-12 * math.log(4), abs=0.01e-12)


def test_falling_edge_measured_from_its_own_levels():
    falling = output(72e-12, swing=-0.25, before=1.89)
    found = liberty.edge(times(), drive(rising=False), falling, 50e-12, False)
    assert found.delay == pytest.approx(12e-12, abs=0.01e-12)
    assert found.before == pytest.approx(1.89, abs=1e-6)


@pytest.mark.parametrize("middle, found", [(549e-12, True), (551e-12, False)])
def test_output_crossing_just_inside_and_past_the_window(middle, found):
    wave = output(middle, tau=0.2e-12)
    if found:
        assert liberty.edge(times(), drive(), wave, 50e-12, True).delay == pytest.approx(489e-12, abs=0.01e-12)
    else:
        with pytest.raises(liberty.CharacteriseError, match="no rising crossing"):
            liberty.edge(times(), drive(), wave, 50e-12, True)


@pytest.mark.parametrize("drift, settled", [(0.00255, True), (0.00265, False)])
def test_output_settled_just_under_and_past_one_percent(drift, settled):
    wave = output(65e-12, drift=drift)
    if settled:
        liberty.edge(times(), drive(), wave, 50e-12, True)
    else:
        with pytest.raises(liberty.CharacteriseError, match="still moves"):
            liberty.edge(times(), drive(), wave, 50e-12, True)


@pytest.mark.parametrize("swing, moves", [(0.101, True), (0.099, False)])
def test_output_swing_just_over_and_under_the_least(swing, moves):
    wave = output(65e-12, swing=swing)
    if moves:
        liberty.edge(times(), drive(), wave, 50e-12, True)
    else:
        with pytest.raises(liberty.CharacteriseError, match="less than 0.1 V"):
            liberty.edge(times(), drive(), wave, 50e-12, True)


def test_output_against_the_drive_fails():
    with pytest.raises(liberty.CharacteriseError, match="the output falls where it should rise"):
        liberty.edge(times(), drive(), output(65e-12, swing=-0.26, before=1.9), 50e-12, True)


def test_drive_with_no_crossing_fails():
    with pytest.raises(liberty.CharacteriseError, match="no rising crossing"):
        liberty.edge(times(), [LOW] * len(times()), output(65e-12), 50e-12, True)


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------

def pin_current(capacitance, before=0.0, after=2e-6, start=50e-12, length=20e-12):
    """C dV/dt on the ramp, and a static current that steps at the ramp middle."""
    slope = (HIGH - LOW) / length
    return [(capacitance * slope if start < moment < start + length else 0.0)
            + (before if moment < start + length / 2 else after) for moment in times()]


def test_charge_over_swing_with_the_static_current_taken_off():
    found = liberty.capacitance(times(), drive(), pin_current(8e-15), 50e-12, 270e-12)
    assert found == pytest.approx(8e-15, rel=0.01)


def test_negative_charge_fails():
    with pytest.raises(liberty.CharacteriseError, match="not positive"):
        liberty.capacitance(times(), drive(), pin_current(-8e-15), 50e-12, 270e-12)


def test_capacitance_of_a_still_drive_fails():
    with pytest.raises(liberty.CharacteriseError, match="the drive moves"):
        liberty.capacitance(times(), [LOW] * len(times()), pin_current(8e-15), 50e-12, 270e-12)


@pytest.mark.parametrize("values", [[8.7e-15, 8.5e-15], [8.5e-15, 8.7e-15]])
def test_pin_takes_the_greater_edge_in_either_order(values):
    assert liberty.pin_capacitances({"A": values}) == {"A": 8.7e-15}


# ----------------------------------------------------------------------------
# Bends
# ----------------------------------------------------------------------------

def test_midpoints_lie_between_the_grid_points():
    assert liberty.with_midpoints((4, 12, 36)) == (4, 8.0, 12, 24.0, 36)


@pytest.mark.parametrize("middle, kept", [(10.51e-12, [1]), (10.49e-12, []), (9.49e-12, [1]), (9.51e-12, [])])
def test_bend_just_past_five_percent(middle, kept):
    # chord 10 ps: 5% of it is over 0.25 ps
    assert liberty.bends((4, 8, 12), [5e-12, middle, 15e-12]) == kept


@pytest.mark.parametrize("middle, kept", [(2.26e-12, [1]), (2.24e-12, [])])
def test_bend_just_past_a_quarter_picosecond(middle, kept):
    # chord 2 ps: 5% is 0.1 ps, so 0.25 ps holds
    assert liberty.bends((4, 8, 12), [1e-12, middle, 3e-12]) == kept


def test_bent_midpoint_joins_the_grid():
    item = liberty.Edge
    straight = [item(value, 1e-12, 0, 0) for value in (2e-12, 3e-12, 4e-12, 6e-12, 8e-12)]
    bent = list(straight)
    bent[3] = item(7e-12, 1e-12, 0, 0)
    grid = {("A", "Y", True): [bent] * 5, ("A", "Y", False): [straight] * 5}
    slews, loads = (4, 8, 12, 24, 36), (4, 10, 16, 32, 48)
    assert liberty.kept_points(grid, slews, loads) == ([0, 2, 4], [0, 2, 3, 4])


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

NAMES = ["v(a_rise)", "v(y_r0)", "v(y_n_r0)"]


def test_missing_wave_fails(tmp_path):
    with pytest.raises(liberty.CharacteriseError, match="no such file"):
        liberty.read_wave(str(tmp_path / "wave.txt"), NAMES)


@pytest.mark.parametrize("name, message", [
    ("liberty_wave_columns.txt", "columns are"),
    ("liberty_wave_garbled.txt", "not finite"),
    ("liberty_wave_short_row.txt", "2 columns, not 4|3 columns, not 4"),
    ("liberty_wave_backwards.txt", "does not follow"),
])
def test_garbled_wave_fails(name, message):
    with pytest.raises(liberty.CharacteriseError, match=message):
        liberty.read_wave(case(name), NAMES)


@pytest.mark.parametrize("text, message", [
    ("supply = 1.3e-3\n", "no value for bias_cap"),
    ("supply = 1.3e-3\nbias_cap = nan\n", "is nan"),
    ("supply = 1.3e-3\nbias_cap = $&bias_cap\n", "printed as"),
    ("supply = 1.3e-3\nbias_cap = 6e-14\nbias_cap = 6e-14\n", "printed twice"),
])
def test_garbled_figures_fail(text, message):
    with pytest.raises(liberty.CharacteriseError, match=message):
        liberty.read_figures(text, ["supply", "bias_cap"], "pins")


@pytest.mark.parametrize("status, text, message", [
    (0, "Error: no such vector y_r0\n", "ngspice reports"),
    (0, "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\nrun simulation(s) failed!\n",
     "ngspice reports"),
    (1, "ngspice-45 done\n", "exited with 1"),
])
def test_failed_run_fails(tmp_path, monkeypatch, status, text, message):
    monkeypatch.setattr(liberty, "run_ngspice", lambda folder, deck: (status, text))
    with pytest.raises(liberty.CharacteriseError, match=message):
        liberty.run_deck(str(tmp_path), "* deck\n.end\n")


# ----------------------------------------------------------------------------
# Corners, ports and area
# ----------------------------------------------------------------------------

def test_locked_corners_with_their_vbe():
    corners = {corner.name: corner for corner in liberty.read_corners(LIMITS)}
    assert sorted(corners) == sorted(CORNERS)
    assert (corners["slow"].vdd, corners["slow"].temp, corners["slow"].vbe) == (2.565, 125, 0.82)


def test_corner_against_the_kit_sections_fails():
    with pytest.raises(liberty.CharacteriseError, match="asks res_bcs, corners.py gives res_wcs"):
        liberty.read_corners(case("liberty_limits_mismatch.toml"))


def test_corner_without_vbe_fails():
    with pytest.raises(liberty.CharacteriseError, match="params.vbe"):
        liberty.read_corners(case("liberty_limits_no_vbe.toml"))


def test_levels_of_section_3():
    corner = liberty.Corner("tt", 2.7, 25, 0.88, "tt")
    found = liberty.levels(corner)
    assert found == pytest.approx({"drive_low": 1.62, "drive_high": 1.87, "zero": 1.69, "one": 1.80})


def test_ports_of_a_continued_subckt_line():
    assert liberty.ports(case("liberty_extracted.spice"), "cml_buf_x1") == ["A", "A_N", "Y", "Y_N", "VBN", "VCC", "VEE"]


def test_missing_subckt_fails():
    with pytest.raises(liberty.CharacteriseError, match="no .subckt bias_mirror"):
        liberty.ports(case("liberty_extracted.spice"), "bias_mirror")


def test_area_from_the_committed_lef():
    assert liberty.lef_area(os.path.join(ROOT, "lef", "cml_buf_x1.lef"), "cml_buf_x1") == pytest.approx(435.456)


def test_lef_without_size_fails():
    with pytest.raises(liberty.CharacteriseError, match="has no SIZE"):
        liberty.lef_area(case("liberty_no_size.lef"), "cml_buf_x1")


def test_port_without_a_net_fails():
    with pytest.raises(liberty.CharacteriseError, match="no net for port VBN"):
        liberty.instance("x0", "cml_buf_x1", ["A", "VBN"], {"A": "a"})


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck(slew=12e-12):
    corner = liberty.Corner("tt", 2.7, 25, 0.88, "tt")
    order = ["A", "A_N", "Y", "Y_N", "VBN", "VCC", "VEE"]
    return liberty.arcs_deck("cml_buf_x1", corner, "extracted", order, slew, liberty.with_midpoints(liberty.LOADS))


def test_one_transient_holds_every_load_in_both_directions():
    text, save = deck()
    assert text.count(" cml_buf_x1\n") == 10
    assert text.count(" bias_mirror\n") == 10
    assert text.count("\ntran ") == 1
    assert "cy_r3 y_r3 0 3.2e-14" in text and "cy_n_f4 y_n_f4 0 4.8e-14" in text


def test_drive_is_a_straight_ramp_between_the_levels():
    text, _ = deck(slew=12e-12)
    assert "va_rise a_rise 0 pwl(0 1.62 5e-11 1.62 7e-11 1.87)" in text
    assert "va_n_rise a_n_rise 0 pwl(0 1.87 5e-11 1.87 7e-11 1.62)" in text


def test_every_deck_sets_gmin():
    text, _ = deck()
    assert ".options gmin=1e-10" in text


# ----------------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------------

def view(leakage):
    edge = liberty.Edge(5e-12, 10e-12, 0, 0)
    arcs = {(source, output, rising): [[edge] * 3] * 3
            for source, output in (("A", "Y"), ("A_N", "Y_N")) for rising in (True, False)}
    return {"cell": "cml_buf_x1", "area": 435.456, "order": ["A", "A_N", "Y", "Y_N", "VBN", "VCC", "VEE"],
            "bias_cap": 65e-15, "slews": liberty.SLEWS, "loads": liberty.LOADS, "arcs": arcs,
            "caps": {"A": 8.7e-15, "A_N": 8.5e-15}, "leakage": leakage}


@pytest.mark.parametrize("leakage", [{"high": 3.6e-3, "low": 3.5e-3}, {"high": 3.5e-3, "low": 3.6e-3}])
def test_cell_leakage_is_the_greater_state_in_either_order(leakage):
    text = "\n".join(liberty.cell_lines(view(leakage)))
    assert "cell_leakage_power : 3600.0000 ;" in text
    assert "value : 3500.0000 ;" in text


def test_written_library_reads_back():
    corner = liberty.Corner("tt", 2.7, 25, 0.88, "tt")
    text = liberty.library_text(corner, [view({"high": 3.6e-3, "low": 3.5e-3})])
    words = liberty.tokens(text, "written")
    body, _ = liberty.parse_group(words, 0, "written")
    (library,) = body.groups
    (cell,) = liberty.members(library, "cell")
    (pin,) = [pin for pin in liberty.members(cell, "pin") if pin.args == ["Y"]]
    (timing,) = liberty.members(pin, "timing")
    tables = {table.kind: table for table in timing.groups}
    assert liberty.table_at(tables["cell_rise"], 12, 16, "written") == pytest.approx(5.0)


def test_garbled_liberty_fails():
    with pytest.raises(liberty.CharacteriseError, match="has no '}'"):
        liberty.read_library(case("liberty_garbled.lib"))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.CharacteriseError, match="no such file"):
        liberty.read_library(str(tmp_path / "felane_tt.lib"))


def test_table_off_the_grid_fails():
    library = liberty.read_library(committed_lib("tt"))
    (cell,) = [cell for cell in liberty.members(library, "cell") if cell.args == ["cml_buf_x1"]]
    (pin,) = [pin for pin in liberty.members(cell, "pin") if pin.args == ["Y"]]
    table = liberty.members(pin, "timing")[0].groups[0]
    with pytest.raises(liberty.CharacteriseError, match="no slew 13"):
        liberty.table_at(table, 13, 16, "felane_tt.lib")


# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

def library_cells():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


# qcml_latch's latch runs take longer than CI holds (signoff/pending)
UNCHARACTERISED = {"qcml_latch": "qcml_latch has no Liberty yet: its latch runs on the RC netlist exceed the CI budget"}


def every_library_cell():
    return [pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=UNCHARACTERISED[cell]))
            if cell in UNCHARACTERISED else cell for cell in library_cells()]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_holds_no_cell_outside_the_library(corner):
    library = liberty.read_library(committed_lib(corner))
    assert set(cell.args[0] for cell in liberty.members(library, "cell")) <= set(library_cells())


@pytest.mark.parametrize("cell", every_library_cell())
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_holds_every_library_cell(corner, cell):
    library = liberty.read_library(committed_lib(corner))
    assert cell in [group.args[0] for group in liberty.members(library, "cell")]


@pytest.mark.parametrize("corner", liberty.read_corners(LIMITS), ids=lambda corner: corner.name)
def test_committed_levels_use_the_corner_vbe(corner):
    library = liberty.read_library(committed_lib(corner.name))
    inputs = {group.args[0]: group for group in liberty.members(library, "input_voltage")}
    assert sorted(inputs) == ["L0", "L1"]
    assert inputs["L1"].attributes["vimin"] == "VCC - %g - 0.2" % corner.vbe
    assert inputs["L1"].attributes["vimax"] == "VCC - %g + 0.05" % corner.vbe
    assert inputs["L0"].attributes["vimin"] == "VCC - 0.25"
    assert inputs["L0"].attributes["vimax"] == "VCC"
    assert library.attributes["voltage_map"] == [["VCC", "%g" % corner.vdd], ["VEE", "0"]]


@pytest.mark.parametrize("cell", every_library_cell())
def test_committed_verilog_delays_come_from_the_committed_liberty(cell):
    paths = [committed_lib(corner) for corner in CORNERS]
    views = verilog.read_views(paths)
    names = [os.path.basename(path) for path in paths]
    with open(os.path.join(ROOT, "verilog", cell + ".v")) as handle:
        assert handle.read() == verilog.module_text(cell, views, "tt", names)


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("function, line", [("A", "buf (Y, A);"), ("!A", "not (Y, A);"), (" A_N ", "buf (Y, A_N);")])
def test_gate_of_one_pin(function, line):
    assert verilog.gate("Y", function, "case") == line


@pytest.mark.parametrize("function", ["A & A_N", "", None])
def test_other_function_fails(function):
    with pytest.raises(liberty.CharacteriseError, match="is not one pin"):
        verilog.gate("Y", function, "case")


@pytest.mark.parametrize("values", [{"fast": 4.2, "tt": 5.3, "slow": 6.7}, {"fast": 6.7, "tt": 5.3, "slow": 4.2}])
def test_specify_spread_is_least_typical_greatest_in_either_order(values):
    assert verilog.spread(values, "tt") == (4.2, 5.3, 6.7)


def test_pins_that_differ_between_corners_fail():
    views = verilog.read_views([committed_lib(corner) for corner in CORNERS])
    pins, delays, latch = views["slow"]["cml_buf_x1"]
    views["slow"]["cml_buf_x1"] = (pins[:-1], delays, latch)
    with pytest.raises(liberty.CharacteriseError, match="other pins at slow"):
        verilog.module_text("cml_buf_x1", views, "tt", ["felane_tt.lib"])


def test_library_of_another_name_fails(tmp_path):
    path = tmp_path / "nokit.lib"
    path.write_text("library (nokit_tt) {\n}\n")
    with pytest.raises(liberty.CharacteriseError, match="not felane_CORNER"):
        verilog.read_views([str(path)])


@pytest.mark.parametrize("watts, text", [(-1e-12, "0.0000"), (1e-12, "0.0000"), (-2e-10, "-0.0002"), (3.21e-3, "3210.0000")])
def test_power_is_written_without_a_negative_zero(watts, text):
    assert "%.4f" % liberty.microwatts(watts) == text
