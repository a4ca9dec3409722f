# ==============================================================================
# test_render.py  Checks of the layout area figure
# ==============================================================================

import klayout.db as db
import pytest

from layout.render import area_of


def write_block(path, boxes, name="block"):
    """Write a GDS with one cell holding metal 1 boxes given in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal1 = layout.layer(68, 20)
    for box in boxes:
        cell.shapes(metal1).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_single_box(tmp_path):
    gds = write_block(tmp_path / "one.gds", [(0, 0, 10, 5)])
    assert area_of(str(gds), "block") == pytest.approx((10, 5), abs=1e-6)


def test_width_and_height_not_swapped(tmp_path):
    gds = write_block(tmp_path / "tall.gds", [(0, 0, 3, 12)])
    assert area_of(str(gds), "block") == pytest.approx((3, 12), abs=1e-6)


def test_bounding_box_of_several_shapes(tmp_path):
    gds = write_block(tmp_path / "two.gds", [(-2, 1, 4, 3), (6, -1, 8, 9)])
    assert area_of(str(gds), "block") == pytest.approx((10, 10), abs=1e-6)


def test_missing_cell(tmp_path):
    gds = write_block(tmp_path / "other.gds", [(0, 0, 1, 1)], name="other")
    with pytest.raises(ValueError):
        area_of(str(gds), "block")


def test_empty_cell(tmp_path):
    gds = write_block(tmp_path / "empty.gds", [])
    with pytest.raises(ValueError):
        area_of(str(gds), "block")


def test_missing_file(tmp_path):
    with pytest.raises((OSError, RuntimeError)):
        area_of(str(tmp_path / "absent.gds"), "block")


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    with pytest.raises((OSError, RuntimeError)):
        area_of(str(garbled), "block")
