# ----------------------------------------------------------------------------
# tests/test_merge.py
# Cell layouts merged into a routed DEF
# ----------------------------------------------------------------------------

import os

import klayout.db as db
import pytest

from conftest import CASES
from felane.layout import merge

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
TECH_LEF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
KIT_MAP = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.map")
DEF = os.path.join(CASES, "merge_case.def")
LEF = os.path.join(CASES, "merge_case.lef")


def cell_layout(tmp_path, name="case_cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(1.0, 1.0, 3.0, 2.0))
    path = str(tmp_path / ("%s.gds" % name))
    layout.write(path)
    return path


def test_cells_come_from_their_layouts(tmp_path):
    out = str(tmp_path / "block.gds")
    placed = merge.merge(DEF, [TECH_LEF, LEF], [cell_layout(tmp_path)], KIT_MAP, "merge_case", out)
    assert placed == ["case_cell"]
    layout = db.Layout()
    layout.read(out)
    top = layout.top_cells()[0]
    assert top.name == "merge_case"
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(8, 0)))
    assert metal1.count() == 2
    assert db.Box(5800, 6040, 7800, 7040) in [polygon.bbox() for polygon in metal1.each()]
    labels = [shape.text.string for shape in top.shapes(layout.layer(30, 25)).each() if shape.is_text()]
    assert labels == ["A"]


def test_cell_without_layout_refused(tmp_path):
    with pytest.raises(merge.MergeError, match="case_cell has no layout"):
        merge.merge(DEF, [TECH_LEF, LEF], [cell_layout(tmp_path, "other_cell")], KIT_MAP,
                    "merge_case", str(tmp_path / "block.gds"))


def test_missing_def_refused(tmp_path):
    with pytest.raises(merge.MergeError, match="no file"):
        merge.merge(str(tmp_path / "none.def"), [TECH_LEF, LEF], [cell_layout(tmp_path)], KIT_MAP,
                    "merge_case", str(tmp_path / "block.gds"))
