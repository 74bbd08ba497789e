"""Write the kit's npn13G2 PCell with Nx=2 to a GDS that Magic reads as a read-only cell."""

import os
import sys

import klayout.db as db

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")


def kit_library():
    sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
    # the kit's PCell code imports pya, which the standalone module provides as klayout.db
    sys.modules.setdefault("pya", db)
    import sg13g2_pycell_lib  # noqa: F401

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("npn.py: the kit's PCell library SG13_dev did not load")
    return library


def write_npn(path, nx):
    kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if variant is None or variant.bbox().empty():
        raise SystemExit(f"npn.py: no npn13G2 drawn for Nx={nx}")
    top = layout.create_cell(f"npn13G2_x{nx}")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    layout.write(path)
    return top.dbbox()


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: npn.py GDS NX")
    box = write_npn(sys.argv[1], int(sys.argv[2]))
    print(f"npn.py: {sys.argv[1]} {box}")
