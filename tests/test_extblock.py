import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SPEC = importlib.util.spec_from_file_location("extblock", Path(__file__).parents[1] / "scripts" / "extblock.py")
extblock = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extblock)


def resistor(cell, layout, x, y, length):
    poly = layout.layer(5, 0)
    marker = layout.layer(128, 0)
    cell.shapes(poly).insert(db.Box(x, y, x + 500, y + 430))
    cell.shapes(marker).insert(db.Box(x, y + 430, x + 500, y + 430 + length))
    cell.shapes(poly).insert(db.Box(x, y + 430 + length, x + 500, y + 860 + length))


def write(tmp_path, build, name="in.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    path = tmp_path / name
    layout.write(str(path))
    return path


def blocks(path):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0)))
    return sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in region.each()))


def test_one_block_over_heads_and_body(tmp_path):
    def build(layout):
        top = layout.create_cell("top")
        child = layout.create_cell("res")
        resistor(child, layout, 0, 0, 20000)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(1000, 2000))))
    source = write(tmp_path, build)
    out = tmp_path / "out.gds"
    assert extblock.add_extblock(str(source), str(out)) == 1
    assert blocks(out) == [(820, 1820, 1680, 23040)]


def test_plain_poly_gets_none(tmp_path):
    def build(layout):
        top = layout.create_cell("top")
        top.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 130, 5000))
        resistor(top, layout, 3000, 0, 2000)
    source = write(tmp_path, build)
    out = tmp_path / "out.gds"
    assert extblock.add_extblock(str(source), str(out)) == 1
    assert blocks(out) == [(2820, -180, 3680, 3040)]


def test_two_resistors_in_either_order(tmp_path):
    for first, second in ((0, 5000), (5000, 0)):
        def build(layout):
            top = layout.create_cell("top")
            resistor(top, layout, first, 0, 4000)
            resistor(top, layout, second, 0, 1000)
        source = write(tmp_path, build)
        out = tmp_path / "out.gds"
        assert extblock.add_extblock(str(source), str(out)) == 2
        found = blocks(out)
        assert len(found) == 2
        tall = max(found, key=lambda box: box[3] - box[1])
        assert tall[0] == first - 180 and tall[3] - tall[1] == 4000 + 860 + 360


def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        extblock.add_extblock(str(tmp_path / "none.gds"), str(tmp_path / "out.gds"))


def test_two_top_cells_fail(tmp_path):
    def build(layout):
        resistor(layout.create_cell("a"), layout, 0, 0, 1000)
        resistor(layout.create_cell("b"), layout, 0, 0, 1000)
    source = write(tmp_path, build)
    with pytest.raises(SystemExit):
        extblock.add_extblock(str(source), str(tmp_path / "out.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(Exception):
        extblock.add_extblock(str(path), str(tmp_path / "out.gds"))
