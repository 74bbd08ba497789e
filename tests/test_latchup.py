import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SPEC = importlib.util.spec_from_file_location("latchup", Path(__file__).parents[1] / "layout" / "latchup.py")
latchup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(latchup)

TIE = (0, 0, 1, 1)


def write(path, shapes):
    """shapes: list of (layer pair, box in um), inserted in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for pair, box in shapes:
        top.shapes(layout.layer(*pair)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(box):
    return [(latchup.ACTIV, box), (latchup.PSD, box)]


def n_activ(box):
    return [(latchup.ACTIV, box)]


def test_part_19_um_away_passes_and_21_um_fails(tmp_path):
    near = write(tmp_path / "near.gds", tie(TIE) + n_activ((18, 0, 20, 1)))
    assert latchup.far_parts(near)[0] == []
    far = write(tmp_path / "far.gds", tie(TIE) + n_activ((22, 0, 24, 1)))
    assert latchup.far_parts(far)[0] == [pytest.approx((22, 0, 24, 1))]


def test_long_shape_with_one_end_by_a_tie_fails_beyond_20_um(tmp_path):
    # the case the kit's deck lets through: the shape touches the 20 um halo, its far end does not
    path = write(tmp_path / "long.gds", tie(TIE) + n_activ((10, 0, 40, 1)))
    parts, count, ties = latchup.far_parts(path)
    assert (count, ties) == (1, 1)
    assert len(parts) == 1
    left, bottom, right, top = parts[0]
    assert left == pytest.approx(21.0, abs=0.03)
    assert (bottom, right, top) == pytest.approx((0, 40, 1))


def test_distance_is_euclidean_at_a_corner(tmp_path):
    # 14 um right and up of the tie's corner is 19.8 um away, 15 um is 21.2 um
    inside = write(tmp_path / "in.gds", tie(TIE) + n_activ((14, 14, 15, 15)))
    assert latchup.far_parts(inside)[0] == []
    outside = write(tmp_path / "out.gds", tie(TIE) + n_activ((16, 16, 17, 17)))
    assert latchup.far_parts(outside)[0] == [pytest.approx((16, 16, 17, 17))]


@pytest.mark.parametrize("order", [1, -1])
def test_only_the_far_shape_is_reported_in_either_order(tmp_path, order):
    shapes = [n_activ((5, 0, 6, 1)), n_activ((30, 0, 31, 1))][::order]
    path = write(tmp_path / "two.gds", tie(TIE) + shapes[0] + shapes[1])
    assert latchup.far_parts(path)[0] == [pytest.approx((30, 0, 31, 1))]


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_of_two_ties_counts_in_either_order(tmp_path, order):
    ties = [tie((0, 0, 1, 1)), tie((60, 0, 61, 1))][::order]
    path = write(tmp_path / "ties.gds", ties[0] + ties[1] + n_activ((45, 0, 46, 1)))
    assert latchup.far_parts(path)[0] == []


def test_nwell_shapes_are_neither_n_plus_nor_ties(tmp_path):
    well = (-5, -5, 50, 6)
    # N+ in NWell is a well tap, not checked; pSD Activ in NWell is no substrate tie
    tap = write(tmp_path / "tap.gds", tie(TIE) + n_activ((30, 0, 31, 1)) + [(latchup.NWELL, (25, -5, 40, 6))])
    assert latchup.far_parts(tap)[0] == []
    no_tie = write(tmp_path / "notie.gds", tie(TIE) + n_activ((2, 0, 3, 1)) + [(latchup.NWELL, well)])
    assert latchup.far_parts(no_tie)[1:] == (0, 0)
    lone = write(tmp_path / "lone.gds", tie((0, 0, 1, 1)) + [(latchup.NWELL, (-1, -1, 2, 2))] + n_activ((5, 0, 6, 1)))
    assert latchup.far_parts(lone)[0] == [pytest.approx((5, 0, 6, 1))]


def test_main_exits_1_on_a_finding_and_0_without(tmp_path, capsys):
    far = write(tmp_path / "far.gds", tie(TIE) + n_activ((22, 0, 24, 1)))
    assert latchup.main(["latchup.py", str(far)]) == 1
    assert "1 parts over 20 um" in capsys.readouterr().out
    near = write(tmp_path / "near.gds", tie(TIE) + n_activ((18, 0, 20, 1)))
    assert latchup.main(["latchup.py", str(near)]) == 0


def test_missing_garbled_or_empty_input_fails(tmp_path):
    with pytest.raises(Exception):
        latchup.far_parts(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(Exception):
        latchup.far_parts(garbled)
    empty = write(tmp_path / "empty.gds", [((10, 0), (0, 0, 1, 1))])
    with pytest.raises(SystemExit):
        latchup.far_parts(empty)
    with pytest.raises(SystemExit):
        latchup.main(["latchup.py"])
