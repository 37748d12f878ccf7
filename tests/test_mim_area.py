import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import mim_area  # noqa: E402

MIM = (36, 0)
METAL5 = (67, 0)


def write(path, boxes, layer=MIM, tops=1):
    layout = db.Layout()
    layout.dbu = 0.005
    unit = layout.create_cell("unit")
    for x1, y1, x2, y2 in boxes:
        unit.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    for number in range(tops):
        top = layout.create_cell(f"top{number}")
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(0, 0))))
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(100, 0))))
    layout.write(str(path))
    return path


def test_area_counts_every_instance_once(tmp_path):
    path = write(tmp_path / "a.gds", [(0, 0, 10, 20)])
    name, area = mim_area.mim_area_um2(path)
    assert name == "top0"
    assert area == pytest.approx(400.0)


def test_overlapping_shapes_are_merged(tmp_path):
    path = write(tmp_path / "a.gds", [(0, 0, 10, 10), (5, 0, 15, 10)])
    assert mim_area.mim_area_um2(path)[1] == pytest.approx(300.0)


def test_no_mim_fails(tmp_path):
    path = write(tmp_path / "a.gds", [(0, 0, 10, 10)], layer=METAL5)
    with pytest.raises(mim_area.LayoutError):
        mim_area.mim_area_um2(path)


def test_two_top_cells_fail(tmp_path):
    path = write(tmp_path / "a.gds", [(0, 0, 10, 10)], tops=2)
    with pytest.raises(mim_area.LayoutError):
        mim_area.mim_area_um2(path)
