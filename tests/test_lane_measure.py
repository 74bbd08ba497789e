import numpy as np
import pytest

from waira import bench, lane, spice
from waira.prbs import prbs7

UI = lane.UI
DELAY = 4e-9
DATA_DELAY = 200e-12
LATENCY_UI = 40


class Corner:
    vdd = 1.2
    vcc = 2.5


def square(time, rising, period, high):
    phase = ((time - rising) % period) / period
    return np.where(phase < 0.5, high, 0.0)


def synthetic_lane(bits, flip=None, swap=False, clock_shift_ui=0.0):
    """An ideal lane's waveforms: known data, clock, latency and word order."""
    stop = DELAY + len(bits) * UI + DATA_DELAY
    time = np.arange(0.0, stop, 1e-12)
    trace = {"time": time}

    # data at the sampler input, 20 ps edges, and its clock centred in the bit
    boundaries = DELAY + DATA_DELAY + np.arange(len(bits)) * UI
    level = np.where(np.array(bits) == 1, 0.2, -0.2)
    index = np.clip(np.searchsorted(boundaries, time, side="right") - 1, 0, len(bits) - 1)
    data = level[index]
    previous = level[np.clip(index - 1, 0, None)]
    ramp = np.clip((time - boundaries[index]) / 20e-12 + 0.5, 0, 1)
    trace["v(datap)-v(datan)"] = previous + (data - previous) * np.where(time - boundaries[index] < 10e-12, ramp, 1.0)
    first_sample = DELAY + DATA_DELAY + (0.5 + clock_shift_ui) * UI
    trace["v(clkip)-v(clkin)"] = np.sin(np.pi * (time - first_sample) / UI)

    # cml outputs: strobe j holds bits 8j + k on output k, LATENCY_UI after they were sent
    strobes = DELAY + (8 * np.arange(len(bits) // 8) + 8 + LATENCY_UI) * UI
    trace["v(c2g)"] = square(time, strobes[0], 8 * UI, Corner.vdd)
    held = np.clip(np.searchsorted(strobes - 4 * UI, time, side="right") - 1, 0, None)
    # position p of each group of eight leaves on output lane.BIT_ORDER[p]
    order = [0, 2, 1, 3, 4, 5, 6, 7] if swap else list(range(8))
    for position, source in enumerate(order):
        values = np.array([bits[min(8 * j + source, len(bits) - 1)] for j in range(len(strobes))])
        if flip is not None and flip[0] == position:
            values[flip[1]] ^= 1
        trace[f"v({lane.BIT_ORDER[position]})"] = Corner.vdd * values[np.clip(held, 0, len(values) - 1)]

    # the cmos word: word w holds the samples 8w to 8w + 7 of the output that feeds the branch
    loads = strobes[7::8] + 300e-12
    trace["v(clk_word)"] = square(time, loads[0], 64 * UI, Corner.vdd)
    word = np.clip(np.searchsorted(loads, time, side="right") - 1, 0, None)
    for position in range(8):
        source = lane.BIT_ORDER.index(lane.WORD_SOURCE)
        values = np.array([bits[min(8 * (8 * w + position) + source, len(bits) - 1)] for w in range(len(loads))])
        trace[f"v(q{position})"] = Corner.vdd * values[np.clip(word, 0, len(values) - 1)]

    trace["v(vf)"] = np.full(time.size, 1.5)
    trace["v(vp)"] = np.full(time.size, 1.6)
    trace["v(vi)"] = 1.6 + 0.02 * time / stop
    for name in lane.GROUPS:
        trace[f"i(v{name})"] = np.full(time.size, -10e-3)
    return trace


@pytest.fixture(scope="module")
def bits():
    return prbs7(lane.RUN_UI)


def test_clean_lane(bits):
    figures = lane.measure_lane(Corner, synthetic_lane(bits), bits, DELAY, DATA_DELAY)
    assert figures["errors"] == 0
    assert figures["bits"] >= 254
    assert figures["word_bits"] >= 32
    assert figures["eye_height_mv"] == pytest.approx(400, abs=5)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.02)
    assert abs(figures["phase_drift_ui"]) < 0.01
    assert figures["vi_rise_mv"] > 5
    # six 2.5 V groups and three 1.2 V groups at 10 mA, the word branch counted eight times, the seven first stages not at all
    assert figures["energy_pj"] == pytest.approx((6 * 2.5 * 10e-3 + 1.2 * 10e-3 * 10) / 16e9 * 1e12, rel=1e-3)
    assert figures["i_vdd_branch_ma"] == pytest.approx(10.0)
    assert figures["i_vcc_in_ma"] == pytest.approx(10.0)


def test_one_wrong_bit_is_counted(bits):
    figures = lane.measure_lane(Corner, synthetic_lane(bits, flip=(3, 30)), bits, DELAY, DATA_DELAY)
    assert figures["errors_cml"] == 1


def test_swapped_outputs_are_errors(bits):
    figures = lane.measure_lane(Corner, synthetic_lane(bits, swap=True), bits, DELAY, DATA_DELAY)
    assert figures["errors_cml"] > 20


def test_shifted_clock_reads_a_drift_free_smaller_eye(bits):
    figures = lane.measure_lane(Corner, synthetic_lane(bits, clock_shift_ui=0.52), bits, DELAY, DATA_DELAY)
    assert figures["eye_height_mv"] < 300
    assert abs(figures["phase_drift_ui"]) < 0.01


class Tried(bench.Context):
    def __init__(self, temp, failures):
        self.params = {"temp": temp}
        self.failures = failures
        self.ways = []

    def run(self, name, body, wanted=()):
        self.ways.append(body)
        if len(self.ways) <= self.failures:
            raise spice.SimulationError("stub failure")
        return {}, None


def test_hot_corner_starts_with_the_fine_way():
    context = Tried(125, 0)
    context.run_searching("lane_op", "{optran}", hot_first=True)
    assert context.ways == [bench.HOT_WAYS[0]]


def test_other_corners_keep_their_order():
    for temp in (27, -40):
        context = Tried(temp, 0)
        context.run_searching("lane_op", "{optran}", hot_first=True)
        assert context.ways == [bench.OPERATING_POINT_WAYS[0]]
    context = Tried(125, 0)
    context.run_searching("ring_op", "{optran}")
    assert context.ways == [bench.OPERATING_POINT_WAYS[0]]


def test_every_way_failing_fails():
    context = Tried(125, 99)
    with pytest.raises(spice.SimulationError, match="no operating point"):
        context.run_searching("lane_op", "{optran}", hot_first=True)
    assert len(context.ways) == len(bench.OPERATING_POINT_WAYS) + len(bench.HOT_WAYS)
