import os
import sys

import pytest

db = pytest.importorskip("klayout.db")

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import extblock  # noqa: E402
import layout_png  # noqa: E402


def write_resistor(path, body=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cell = layout.create_cell("res")
    poly = layout.layer(5, 0)
    cell.shapes(poly).insert(db.DBox(0, -0.5, 0.5, 0))
    cell.shapes(poly).insert(db.DBox(0, 10, 0.5, 10.5))
    cell.shapes(poly).insert(db.DBox(5, 0, 5.5, 1))
    if body:
        cell.shapes(layout.layer(128, 0)).insert(db.DBox(0, 0, 0.5, 10))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(20, 30))))
    layout.write(str(path))


def extblock_of(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("res")
    return db.Region(cell.shapes(layout.layer(111, 0))), layout.dbu


def test_extblock_covers_body_and_heads(tmp_path):
    path = tmp_path / "r.gds"
    write_resistor(path)
    extblock.add_extblock(str(path))
    region, dbu = extblock_of(path)
    assert region.count() == 1
    box = region.bbox().to_dtype(dbu)
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((-0.18, -0.68, 0.68, 10.68))


def test_extblock_leaves_other_poly_alone(tmp_path):
    path = tmp_path / "r.gds"
    write_resistor(path)
    extblock.add_extblock(str(path))
    region, dbu = extblock_of(path)
    assert region.interacting(db.Region(db.Box(5000, 0, 5500, 1000))).is_empty()


def test_extblock_refuses_a_layout_without_resistors(tmp_path):
    path = tmp_path / "r.gds"
    write_resistor(path, body=False)
    with pytest.raises(SystemExit):
        extblock.add_extblock(str(path))


def test_extblock_refuses_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError):
        extblock.add_extblock(str(tmp_path / "none.gds"))


def test_png_is_small(tmp_path):
    path = tmp_path / "r.gds"
    write_resistor(path)
    png = tmp_path / "r.png"
    layout_png.draw(str(path), str(png), 200, 400)
    assert 0 < png.stat().st_size < 300_000


def test_png_refuses_a_missing_layout(tmp_path):
    with pytest.raises(SystemExit):
        layout_png.draw(str(tmp_path / "none.gds"), str(tmp_path / "r.png"), 200, 400)
