import numpy as np
import pytest

from waira import bench, lane, measure, spice
from waira.prbs import prbs7

UI = lane.UI
DELAY = 4e-9
DATA_DELAY = 200e-12
LATENCY_UI = 40


GAINS = (1.59, 0.2e9, 15e6)


class Corner:
    corner = "tt"
    vdd = 1.2
    vcc = 2.5


def square(time, rising, period, high):
    phase = ((time - rising) % period) / period
    return np.where(phase < 0.5, high, 0.0)


def synthetic_lane(bits, flip=None, swap=False, clock_shift_ui=0.0, closed=None):
    """An ideal lane's waveforms: known data, clock, latency and word order."""
    stop = DELAY + len(bits) * UI + DATA_DELAY
    time = np.arange(0.0, stop, 1e-12)
    trace = {"time": time}

    # data at the sampler input, 20 ps edges, and its clock centred in the bit
    boundaries = DELAY + DATA_DELAY + np.arange(len(bits)) * UI
    level = np.where(np.array(bits) == 1, 0.2, -0.2)
    if closed is not None:
        # this one arrives 50 mV below every zero
        level[closed] = -0.25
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
    trace["v(xlane.nbias)"] = 0.589 + 0.003 * time / stop
    for name in lane.FLAGS:
        trace[f"v({name})"] = np.zeros(time.size)
    for name in lane.GROUPS:
        trace[f"i(v{name})"] = np.full(time.size, -10e-3)
    return trace


@pytest.fixture(scope="module")
def bits():
    return prbs7(lane.RUN_UI)


def test_clean_lane(bits):
    figures = lane.measure_lane(Corner, synthetic_lane(bits), bits, DELAY, DATA_DELAY, GAINS)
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
    window = (DELAY + lane.FIRST_UI * UI + DATA_DELAY, DELAY + len(bits) * UI + DATA_DELAY)
    stop = window[1]
    assert figures["nbias_drift_mv"] == pytest.approx(3.0 * (window[1] - window[0]) / stop, rel=1e-6)
    # vp sits 10 mV above vctl, and vi climbs 20 mV over the run from 10 mV above it
    vi_mean = 0.01 + 0.02 * (window[0] + window[1]) / 2 / stop
    assert figures["held_offset_mhz"] == pytest.approx((0.2e9 * 0.01 + 15e6 * vi_mean) / 1e6, rel=1e-6)
    assert abs(figures["unheld_offset_mhz"]) < 0.05
    assert figures["vi_low_fraction"] == 0.0
    assert figures["vi_high_fraction"] == 0.0


def test_flags_are_read_over_the_compared_window(bits):
    trace = synthetic_lane(bits)
    time = trace["time"]
    start = DELAY + lane.FIRST_UI * UI + DATA_DELAY
    length = time[-1] - start
    # vi_low high for the window's first quarter and before it, vi_high for its last half
    trace["v(vi_low)"] = np.where(time < start + 0.25 * length, Corner.vdd, 0.0)
    trace["v(vi_high)"] = np.where(time > start + 0.5 * length, Corner.vdd, 0.0)
    figures = lane.measure_lane(Corner, trace, bits, DELAY, DATA_DELAY, GAINS)
    assert figures["vi_low_fraction"] == pytest.approx(0.25, abs=1e-3)
    assert figures["vi_high_fraction"] == pytest.approx(0.5, abs=1e-3)


def test_garbled_flag_fails(bits):
    trace = synthetic_lane(bits)
    trace["v(vi_high)"][-5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        lane.measure_lane(Corner, trace, bits, DELAY, DATA_DELAY, GAINS)


def test_one_wrong_bit_is_counted(bits):
    figures = lane.measure_lane(Corner, synthetic_lane(bits, flip=(3, 30)), bits, DELAY, DATA_DELAY, GAINS)
    assert figures["errors_cml"] == 1


def test_swapped_outputs_are_errors(bits):
    figures = lane.measure_lane(Corner, synthetic_lane(bits, swap=True), bits, DELAY, DATA_DELAY, GAINS)
    assert figures["errors_cml"] > 20


def test_shifted_clock_reads_a_drift_free_smaller_eye(bits):
    figures = lane.measure_lane(Corner, synthetic_lane(bits, clock_shift_ui=0.52), bits, DELAY, DATA_DELAY, GAINS)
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


def test_lane_starts_fine_when_hot_or_fast():
    for temp, process, fine in ((125, "ss", True), (-40, "ff", True), (27, "tt", False), (-40, "ss", False)):
        context = Tried(temp, 0)
        context.params["process"] = process
        assert lane.fine_start(context) is fine
        context.run_searching("lane_op", "{optran}", hot_first=True, fine_first=lane.fine_start(context))
        assert context.ways == [bench.HOT_WAYS[0] if fine else bench.OPERATING_POINT_WAYS[0]]


def test_every_way_failing_fails():
    context = Tried(125, 99)
    with pytest.raises(spice.SimulationError, match="no operating point"):
        context.run_searching("lane_op", "{optran}", hot_first=True)
    assert len(context.ways) == len(bench.OPERATING_POINT_WAYS) + len(bench.HOT_WAYS)


def test_slipping_clock_reads_an_unheld_offset(bits):
    trace = synthetic_lane(bits, clock_shift_ui=0.2)
    # the clock runs 0.1 UI slow by the end of the run
    time = trace["time"]
    first_sample = DELAY + DATA_DELAY + 0.7 * UI
    slip = 0.1 * UI * time / time[-1]
    trace["v(clkip)-v(clkin)"] = np.sin(np.pi * (time - first_sample - slip) / UI)
    figures = lane.measure_lane(Corner, trace, bits, DELAY, DATA_DELAY, GAINS)
    assert figures["phase_drift_ui"] < -0.03
    assert figures["unheld_offset_mhz"] == pytest.approx(-8e3 * 0.1 * UI / time[-1], rel=0.15)


def test_closed_eye_reads_negative(bits):
    ones = [index for index, bit in enumerate(bits) if bit and index > lane.FIRST_UI + 20]
    figures = lane.measure_lane(Corner, synthetic_lane(bits, closed=ones[3]), bits, DELAY, DATA_DELAY, GAINS)
    assert figures["eye_height_mv"] == pytest.approx(-50, abs=5)


def test_wrong_latency_reads_negative(bits):
    # a transmitter delay one UI off puts every sample against its neighbour's bit
    trace = synthetic_lane(bits)
    time = trace["time"]
    sampling = lane.measure.crossings(time, trace["v(clkip)-v(clkin)"], 0.0, 0)
    sampling = sampling[(sampling >= DELAY + DATA_DELAY + lane.FIRST_UI * UI) & (sampling <= time[-1] - UI)]
    samples = np.interp(sampling, time, trace["v(datap)-v(datan)"])
    right, wrong = lane.measure.sampler_latency(sampling, samples, bits, DELAY + DATA_DELAY, UI)
    assert wrong == 0
    window = time >= sampling[0] - UI
    heights = {latency: lane.measure.eye(time[window], trace["v(datap)-v(datan)"][window], sampling, UI,
                                         bits=[bits[index - latency] for index in right])["eye_height"]
               for latency in (-1, 0, 1)}
    assert heights[0] == pytest.approx(0.4, abs=0.005)
    assert heights[-1] < 0 and heights[1] < 0


@pytest.mark.parametrize("name", ["v(c2g)", "v(xlane.nbias)", "v(vp)", "v(q3)", "v(vi_low)", "v(vi_high)"])
def test_missing_vector_fails(bits, name):
    trace = synthetic_lane(bits)
    del trace[name]
    with pytest.raises(ValueError, match=name.replace("(", r"\(").replace(")", r"\)")):
        lane.measure_lane(Corner, trace, bits, DELAY, DATA_DELAY, GAINS)


@pytest.mark.parametrize("level", [0.0, 1.2])
def test_stopped_c2g_fails(bits, level):
    trace = synthetic_lane(bits)
    trace["v(c2g)"] = np.full(trace["time"].size, level)
    with pytest.raises(ValueError, match="c2g has no rising edge"):
        lane.measure_lane(Corner, trace, bits, DELAY, DATA_DELAY, GAINS)


def test_c2g_stopping_before_the_window_fails(bits):
    trace = synthetic_lane(bits)
    early = trace["time"] > DELAY + (lane.SETTLE_UI - 8) * UI
    trace["v(c2g)"] = np.where(early, 0.0, trace["v(c2g)"])
    with pytest.raises(ValueError, match="c2g has no rising edge"):
        lane.measure_lane(Corner, trace, bits, DELAY, DATA_DELAY, GAINS)


def test_missing_gains_fail(bits):
    with pytest.raises(ValueError, match="port gains"):
        lane.measure_lane(Corner, synthetic_lane(bits), bits, DELAY, DATA_DELAY, (1.59, 0.0, 15e6))


def test_run_length_by_corner():
    class Slow(Corner):
        corner = "slow"
    assert lane.run_length(Corner) == lane.RUN_UI == 496
    assert lane.run_length(Slow) == lane.SHORT_RUN_UI < lane.RUN_UI
    assert lane.first_ui(Corner) == lane.FIRST_UI == 128
    assert lane.first_ui(Slow) == lane.SHORT_FIRST_UI < lane.FIRST_UI
    # the compared window keeps its length, so prbs_bits gets the same bits away from tt
    assert lane.SHORT_RUN_UI - lane.SHORT_FIRST_UI >= 290


def test_transmitter_delay_lands_the_first_edge_on_a_clock_q_crossing():
    # 8 GHz clk_q crossing zero at 1.0103 ns and every 62.5 ps after
    time = np.arange(0.0, 5e-9, 0.5e-12)
    first = 1.0103e-9
    clock = np.sin(2 * np.pi * 8e9 * (time - first))
    delay = lane.transmitter_delay(time, clock, DATA_DELAY, 2e-9)
    arrival = delay + DATA_DELAY
    assert arrival >= 2e-9 + DATA_DELAY - 1e-15
    assert arrival - (2e-9 + DATA_DELAY) < 62.5e-12
    assert abs(((arrival - first) / 62.5e-12) - round((arrival - first) / 62.5e-12)) < 1e-3
    # a later data start moves the delay by whole half periods only
    later = lane.transmitter_delay(time, clock, DATA_DELAY, 2.1e-9)
    shift = (later - delay) / 62.5e-12
    assert round(shift) >= 1 and abs(shift - round(shift)) < 1e-3


def test_transmitter_delay_without_clock_before_the_data_fails():
    time = np.arange(0.0, 5e-9, 0.5e-12)
    clock = np.where(time < 3e-9, 1.0, np.sin(2 * np.pi * 8e9 * time))
    with pytest.raises(ValueError):
        lane.transmitter_delay(time, clock, DATA_DELAY, 2e-9)


@pytest.mark.parametrize("weight", [0.25, 0.8])
def test_mixed_run_crosses_at_the_weighted_time(weight):
    time = np.arange(0.0, 3e-9, 0.5e-12)
    other = np.arange(0.0, 3e-9, 0.7e-12)
    first = {"time": time}
    second = {"time": other}
    for name in (lane.CLOCK_I, lane.CLOCK_Q, lane.DATA):
        first[name] = np.sin(2 * np.pi * 8e9 * (time - 10e-12))
        second[name] = np.sin(2 * np.pi * 8e9 * (other - 12e-12))
    mixed = lane.mixed_run(first, second, weight)
    rising = measure.crossings(mixed["time"], mixed[lane.CLOCK_Q], 0.0, +1)
    assert abs(rising[0] - (10e-12 + weight * 2e-12)) < 0.02e-12


def test_mixed_run_outside_the_two_runs_fails():
    time = np.arange(0.0, 1e-9, 1e-12)
    run = {"time": time, lane.CLOCK_I: time, lane.CLOCK_Q: time, lane.DATA: time}
    with pytest.raises(ValueError):
        lane.mixed_run(run, run, 1.2)
    del run[lane.DATA]
    with pytest.raises(KeyError):
        lane.mixed_run(run, run, 0.5)
