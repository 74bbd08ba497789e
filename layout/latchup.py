"""Latch-up rule LU.b on a drawn GDS: every part of N+ Activ in PWell lies within 20 um of a substrate tie.

The kit's deck flags an N+ shape only when no part of it comes near a tie, so a long shape with one
end by a tie passes there. This check takes the rule as the kit's rule table words it, part by part.
Layers and derived regions follow the kit's KLayout deck: PWell is the cell's extent less NWell and
PWell:block, N+ Activ is Activ less pSD and nSD:block, and a tie is pSD Activ in PWell.
"""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LIMIT_UM = 20.0
# the halo round each tie is a 64-gon inside the 20 um circle, so it errs by at most 24 nm towards a finding
SIDES = 64


def circle(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * i / SIDES)),
                       round(radius_dbu * math.sin(2 * math.pi * i / SIDES))) for i in range(SIDES)]
    return db.Polygon(points)


def far_parts(path, limit_um=LIMIT_UM):
    """The parts of N+ Activ in PWell farther than limit_um from every substrate tie, as boxes in um."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"{path}: no top cell")

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    activ = region(ACTIV)
    if activ.is_empty():
        raise SystemExit(f"{path}: no Activ (1/0) found")
    pwell = db.Region(top.bbox()).sized(1000) - region(PWELL_BLOCK) - region(NWELL)
    psd = region(PSD)
    n_activ = (activ - psd - region(NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    halo = ties.minkowski_sum(circle(limit_um / layout.dbu)) if not ties.is_empty() else db.Region()
    far = (n_activ - halo).merged()
    boxes = [p.bbox().to_dtype(layout.dbu) for p in far.each()]
    return sorted((b.left, b.bottom, b.right, b.top) for b in boxes), n_activ.count(), ties.count()


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: latchup.py GDS")
    parts, n_count, tie_count = far_parts(argv[1])
    print(f"latchup: {n_count} N+ Activ shapes in PWell, {tie_count} substrate ties, "
          f"{len(parts)} parts over {LIMIT_UM:g} um from a tie (LU.b)")
    for left, bottom, right, top in parts:
        print(f"latchup: LU.b part ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}), "
              f"centre ({(left + right) / 2:.3f}, {(bottom + top) / 2:.3f})")
    return 1 if parts else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
