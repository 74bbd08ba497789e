import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"


def cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 9]]


def test_known_margins_and_sources():
    rows = datasheet.rows_of(CASES / "datasheet_rows.toml")
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    text = datasheet.table(rows, values, "case run")
    # span: 3 GHz at slow lies 1 under the min of 4, 9 at fast 1 under the max
    assert cells(text, "span") == ["4 to 10", "GHz", "5", "3", "no value", "9", "-1", "extracted, schematic"]
    assert cells(text, "ceiling") == ["at most 15", "mV", "12", "n/a", "n/a", "n/a", "+3", "model"]


def test_sampled_row_keeps_its_worst_value_in_either_order(tmp_path):
    row = {"name": "band", "min": -10, "max": 10, "unit": "mV"}
    for first, second in ((-12.0, 9.0), (9.0, -12.0)):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n"
                        f'band,"tt, 3sigma of 30 samples",{first},mV,schematic\n'
                        f'band,"tt, 3sigma of 30 samples",{second},mV,schematic\n')
        text = datasheet.table([row], datasheet.read_values(path), "case run")
        assert cells(text, "band")[2] == "-12"
        assert cells(text, "band")[6] == "-2"


def test_worst_margin_in_either_order():
    row = {"name": "span", "min": 4, "max": 10}
    assert datasheet.margin(row, 9.5) == pytest.approx(0.5)
    assert datasheet.margin(row, 4.5) == pytest.approx(0.5)
    assert min(datasheet.margin(row, value) for value in (4.2, 9.0)) == pytest.approx(0.2)
    assert min(datasheet.margin(row, value) for value in (9.0, 4.2)) == pytest.approx(0.2)


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(ValueError):
        datasheet.read_values(CASES / "datasheet_garbled.csv")
    (tmp_path / "empty.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "empty.csv")
    (tmp_path / "columns.csv").write_text("row,value\nspan,5\n")
    with pytest.raises(ValueError):
        datasheet.read_values(tmp_path / "columns.csv")
