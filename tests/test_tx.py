import numpy as np
import pytest

from waira import spice
from waira.measure import crossings, read_wrdata
from waira.tx import UI, pwl_points, source_lines

VCM = 1.9
DELAY = 100e-12
BITS = [0, 0, 1, 1, 1, 0, 1, 0, 0, 1]


def test_edge_is_centred_on_the_bit_boundary():
    times, volts = zip(*pwl_points(BITS, 1.0, 0.0, DELAY))
    rising = crossings(times, np.array(volts) - 0.5, direction=1)
    assert rising[0] == pytest.approx(DELAY + 2 * UI, abs=1e-15)
    low = np.interp(DELAY + 2 * UI - 10e-12, times, volts)
    high = np.interp(DELAY + 2 * UI + 10e-12, times, volts)
    assert high - low == pytest.approx(0.6, abs=1e-4)


@pytest.mark.parametrize("bits", [[], [0, 2, 1]])
def test_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        source_lines(bits, VCM, DELAY, "a", "b")


def test_levels_and_edge_into_100_ohm(tmp_path):
    body = source_lines(BITS, VCM, DELAY, "padp", "padn") + f"""
rloadp padp mid 50
rloadn padn mid 50
vmid mid 0 {VCM}
.control
tran 0.1p 800p
wrdata {tmp_path / 'tx.txt'} v(padp) v(padn)
.endc
"""
    spice.run(f"* tx levels\n{body}.end\n", tmp_path, name="tx")
    data = read_wrdata(tmp_path / "tx.txt", ["padp", "padn"])
    time, differential = data["time"], data["padp"] - data["padn"]

    assert differential.max() == pytest.approx(0.4, abs=1e-3)
    assert differential.min() == pytest.approx(-0.4, abs=1e-3)
    assert np.mean(data["padp"] + data["padn"]) / 2 == pytest.approx(VCM, abs=1e-3)

    boundary = DELAY + 2 * UI
    t20 = crossings(time, differential, level=-0.4 + 0.2 * 0.8, direction=1)[0]
    t80 = crossings(time, differential, level=-0.4 + 0.8 * 0.8, direction=1)[0]
    assert t80 - t20 == pytest.approx(20e-12, abs=0.3e-12)
    assert (t20 + t80) / 2 == pytest.approx(boundary, abs=0.3e-12)
    assert len(crossings(time, differential)) == sum(a != b for a, b in zip(BITS, BITS[1:]))
