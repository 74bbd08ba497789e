"""Add EXTBlock (111/0) over every rppd of a GDS written by Magic, which leaves it out."""

import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    bodies = region(POLYRES)
    if bodies.is_empty():
        raise SystemExit(f"{path}: no rppd body (128/0) found")
    block = region(PSD).interacting(bodies) + region(SALBLOCK).interacting(bodies)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    layout.write(path)
    return bodies.count()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py GDS")
    print(f"extblock: {add_extblock(sys.argv[1])} resistor bodies")
