import tomllib

import pytest

from waira import spice


def lines(text):
    return text.splitlines()


def library(text, name):
    return next(line.split()[-1] for line in lines(text) if f"/{name}.lib " in line)


def write(folder, text):
    path = folder / "corners.toml"
    path.write_text(text)
    return path


CORNER = """
[[corner]]
name = "{name}"
process = "ff"
vdd = 1.14
temp = 125
res = "wcs"
cap = "bcs"
hbt = "wcs"
params = {{ vcc = 2.375 }}
"""


def test_locked_corners_keep_their_header():
    for name, corner in spice.corners().items():
        text = spice.header(name)
        assert library(text, "cornerMOSlv") == f"mos_{corner['process']}"
        assert library(text, "cornerRES") == f"res_{corner.get('res', 'typ')}"
        assert f".temp {corner['temp']}" in lines(text)
        assert f".param vdd={corner['vdd']}" in lines(text)


def test_locked_corner_does_not_read_the_crossed_file(tmp_path):
    assert spice.header("slow", crossed=tmp_path / "missing.toml") == spice.header("slow")


def test_crossed_corner_header(tmp_path):
    text = spice.header("hot_mixed", crossed=write(tmp_path, CORNER.format(name="hot_mixed")))
    assert library(text, "cornerMOSlv") == "mos_ff"
    assert library(text, "cornerMOShv") == "mos_ff"
    assert library(text, "cornerDIO") == "dio_ff"
    assert library(text, "cornerRES") == "res_wcs"
    assert library(text, "cornerCAP") == "cap_bcs"
    assert library(text, "cornerHBT") == "hbt_wcs"
    assert ".temp 125" in lines(text)
    assert ".param vdd=1.14" in lines(text)
    assert ".param vcc=2.375" in lines(text)


def test_project_crossings():
    table = spice.crossed_corners()
    assert set(table) == {"fast_hot_low", "slow_rc_best", "fast_rc_worst"}

    hot = table["fast_hot_low"]
    assert (hot["process"], hot["hbt"], hot["temp"], hot["vdd"], hot["params"]["vcc"]) == ("ff", "bcs", 125, 1.14, 2.375)

    # transistors and passives at opposite extremes
    slow, fast = table["slow_rc_best"], table["fast_rc_worst"]
    assert (slow["process"], slow["hbt"], slow["res"], slow["cap"], slow["temp"]) == ("ss", "wcs", "bcs", "bcs", 125)
    assert (fast["process"], fast["hbt"], fast["res"], fast["cap"], fast["temp"]) == ("ff", "bcs", "wcs", "wcs", -40)

    for corner in table.values():
        assert corner["vdd"] in (1.14, 1.26)
        assert corner["params"]["vcc"] in (2.375, 2.625)
        assert -40 <= corner["temp"] <= 125
        assert f".temp {corner['temp']}" in lines(spice.header(corner["name"]))


def test_crossed_corner_may_not_take_a_locked_name(tmp_path):
    with pytest.raises(ValueError, match="slow_cold"):
        spice.header("slow_cold_2", crossed=write(tmp_path, CORNER.format(name="slow_cold")))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError):
        spice.header("lukewarm", crossed=write(tmp_path, CORNER.format(name="hot_mixed")))


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.header("hot_mixed", crossed=tmp_path / "missing.toml")
    with pytest.raises(tomllib.TOMLDecodeError):
        spice.header("hot_mixed", crossed=write(tmp_path, "[[corner]\nname = hot_mixed"))
    with pytest.raises(KeyError):
        spice.header("hot_mixed", crossed=write(tmp_path, CORNER.format(name="hot_mixed").replace("temp = 125\n", "")))
