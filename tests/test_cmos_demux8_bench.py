import re
from pathlib import Path

import numpy as np
import pytest

from waira.prbs import prbs7

BENCH = Path(__file__).resolve().parents[1] / "benches/blocks/cmos_demux8_tran.sp"
SEQUENCE = prbs7(134)[7:]


def pwl_bits(text, source, rate, count):
    """Levels of a data source at each bit centre; bit 1 starts a quarter bit plus 25 ps after a half bit."""
    match = re.search(rf"^{source} \S+ 0 pwl\(\n((?:\+ [^)\n]*\n)+)\+ \)", text, re.M)
    if not match:
        raise ValueError(f"no pwl source {source}")
    words = match[1].replace("+", " ").split()
    if len(words) % 2:
        raise ValueError(f"{source} has an odd number of pwl values")
    times = np.array([float(word.removesuffix("p")) * 1e-12 for word in words[0::2]])
    levels = np.array([float(word) for word in words[1::2]])
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{source} times do not rise")
    bit = 1 / rate
    first = bit / 4 + 25e-12 + bit / 2
    centres = first + (np.arange(count) - 0.5) * bit
    return [int(level > 0.5) for level in np.interp(centres, times, levels)]


def pwl_text(bits, rate):
    bit = 1 / rate
    first = bit / 4 + 25e-12 + bit / 2
    points = [f"0p {bits[0]}"]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            t = (first + (n - 1) * bit) * 1e12
            points += [f"{t - 25:.1f}p {bits[n - 1]}", f"{t + 25:.1f}p {bits[n]}"]
    return "vp p 0 pwl(\n+ " + " ".join(points) + "\n+ )\n"


@pytest.mark.parametrize("bits", [[0, 1, 1, 0, 1, 0, 0, 0], [1, 0, 0, 1, 0, 1, 1, 1]])
def test_pwl_bits_known_pattern(bits):
    assert pwl_bits(pwl_text(bits, 2e9), "vp", 2e9, 8) == bits
    # read at twice the rate, the same source gives other bits
    assert pwl_bits(pwl_text(bits, 2e9), "vp", 4e9, 8) != bits


def test_pwl_bits_fails_on_missing_or_garbled_source():
    with pytest.raises(ValueError, match="no pwl source vq"):
        pwl_bits(pwl_text([0, 1], 2e9), "vq", 2e9, 2)
    with pytest.raises(ValueError, match="odd number"):
        pwl_bits("vp p 0 pwl(\n+ 0p 0 100p\n+ )\n", "vp", 2e9, 2)
    with pytest.raises(ValueError, match="do not rise"):
        pwl_bits("vp p 0 pwl(\n+ 0p 0 100p 1 50p 0\n+ )\n", "vp", 2e9, 2)


@pytest.mark.parametrize("source, rate, count", [("vp2", 2e9, 120), ("vp35", 3.5e9, 200)])
def test_bench_data_is_prbs7(source, rate, count):
    assert pwl_bits(BENCH.read_text(), source, rate, count) == [SEQUENCE[n % 127] for n in range(count)]


def test_bench_reference_is_prbs7():
    line = next(line for line in BENCH.read_text().splitlines() if line.startswith("compose prbs values "))
    assert [int(word) for word in line.split()[3:]] == SEQUENCE * 3
