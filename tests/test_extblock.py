import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SPEC = importlib.util.spec_from_file_location("extblock", Path(__file__).parents[1] / "layout" / "extblock.py")
extblock = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extblock)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))


def read_layer(path, pair):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()


def test_block_covers_the_resistor_implant_only(tmp_path):
    path = tmp_path / "cell.gds"
    # one rppd (body, pSD and SalBlock), and a ptap's pSD that must stay outside
    write(path, {extblock.POLYRES: [(0, 0, 0.5, 2)],
                 extblock.PSD: [(-0.18, -0.6, 0.68, 2.6), (5, 0, 6, 1)],
                 extblock.SALBLOCK: [(-0.2, 0, 0.7, 2)]})
    assert extblock.add_extblock(path) == 1
    block = read_layer(path, extblock.EXTBLOCK)
    assert block.bbox() == db.Box(-200, -600, 700, 2600)
    assert block.area() == pytest.approx(860 * 3200 + 2 * 20 * 2000)


def test_two_resistors_each_get_their_block(tmp_path):
    path = tmp_path / "cell.gds"
    write(path, {extblock.POLYRES: [(0, 0, 0.5, 2), (10, 0, 10.5, 4)],
                 extblock.PSD: [(-0.18, -0.6, 0.68, 2.6), (9.82, -0.6, 10.68, 4.6)]})
    assert extblock.add_extblock(path) == 2
    block = read_layer(path, extblock.EXTBLOCK)
    assert block.count() == 2
    assert block.bbox() == db.Box(-180, -600, 10680, 4600)


def test_no_resistor_fails(tmp_path):
    path = tmp_path / "cell.gds"
    write(path, {extblock.PSD: [(0, 0, 1, 1)]})
    with pytest.raises(SystemExit):
        extblock.add_extblock(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        extblock.add_extblock(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(Exception):
        extblock.add_extblock(path)
