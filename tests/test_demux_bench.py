import numpy as np
import pytest

from waira import bench, demux_bench, spice
from waira.prbs import prbs31

VDD = 1.2
STEP = 5e-12
DELAY = demux_bench.DATA_START_NS * 1e-9 + demux_bench.DATA_SHIFT
WORD_RISE = 1.9e-9
# word w holds sent bits from 64 w - LAG on, so a word is read 6.9 ns after its first bit
LAG = 56
LATENCY = WORD_RISE + demux_bench.WORD_PERIOD / 2 - DELAY + LAG * demux_bench.UI


class Corner:
    vcc = 2.5
    vdd = VDD


def square(time, rising, period):
    phase = ((time - rising) % period) / period
    return np.where((time >= rising) & (phase < 0.5), VDD, 0.0)


def ramps(time, edges, first=0.0):
    """A 0 to VDD signal toggling at each of edges, with 20 ps linear edges centred on them."""
    points = [(-1.0, first)]
    for edge in edges:
        before = points[-1][1]
        points += [(edge - 10e-12, before), (edge + 10e-12, VDD - before)]
    times, volts = zip(*points)
    return np.interp(time, times, volts)


def branch_input(time, change_at=100e-12, rise_at=280e-12, shifts=None):
    """din toggling every 2 GHz period and the branch's shift register clock, phases from the period start.

    shifts moves single din changes: {change index: seconds}.
    """
    period = 8 * demux_bench.UI
    starts = 0.5e-9 + period * np.arange(int(time[-1] / period) + 1)
    changes = starts + change_at
    for index, shift in (shifts or {}).items():
        changes[index] += shift
    clock = np.sort(np.concatenate([starts + rise_at, starts + rise_at + period / 2]))
    return ramps(time, changes), ramps(time, clock)


def synthetic_run(bits, flip=None, swap=None, slip=None, stop=None, inputs=None):
    """An ideal 1:64 tree in the CML tree's output order, words latched on the clk_word rise.

    inputs gives branch_input arguments for single branches.
    """
    stop = stop or demux_bench.run_length(DELAY)[1]
    time = np.arange(0.0, stop, STEP)
    trace = {"time": time, "v(c2g)": square(time, 0.64e-9, 8 * demux_bench.UI),
             "v(clk_word)": square(time, WORD_RISE, demux_bench.WORD_PERIOD)}
    rises = WORD_RISE + demux_bench.WORD_PERIOD * np.arange(int(stop / demux_bench.WORD_PERIOD) + 1)
    held = np.searchsorted(rises, time, side="right") - 1
    order = list(demux_bench.BIT_ORDER)
    if swap:
        first, second = swap
        order[first], order[second] = order[second], order[first]
    for position, branch in enumerate(order):
        for bit in range(8):
            indices = 64 * np.arange(len(rises)) - LAG + 8 * bit + position
            values = np.array([bits[index] if 0 <= index < len(bits) else 1 - bits[0] for index in indices])
            if slip == (branch, bit):
                values = np.roll(values, 1)
            if flip is not None and flip[:2] == (branch, bit):
                values[first_word() + flip[2]] ^= 1
            trace[f"v(q{branch}_{bit})"] = VDD * np.where(held >= 0, values[np.clip(held, 0, None)], 0)
    for branch in range(8):
        trace[f"v(o{branch})"], trace[f"v(xw{branch}.ck)"] = branch_input(time, **(inputs or {}).get(branch, {}))
    trace["i(vvcc)"] = np.full(time.size, -45e-3)
    trace["i(vvdd)"] = -3.5e-3 * (1 + 0.2 * np.sin(2 * np.pi * time / (8 * demux_bench.UI)))
    trace["i(vvdd_word)"] = np.where(time < 10e-9, -1e-3, -2e-3)
    return trace


def first_word():
    """Index of the first word read after the latency bound."""
    falls = WORD_RISE + demux_bench.WORD_PERIOD * (np.arange(40) + 0.5)
    return int(np.argmax(falls >= DELAY + demux_bench.LATENCY_NS * 1e-9))


@pytest.fixture(scope="module")
def bits():
    return prbs31(demux_bench.run_length(DELAY)[0])


def test_known_answer(bits):
    figures = demux_bench.measure_demux(synthetic_run(bits), bits, DELAY, VDD)
    assert figures["errors"] == 0
    assert figures["word_offset"] == 64 * first_word() - LAG
    assert figures["words"] == demux_bench.WORDS
    assert figures["bits"] == 64 * demux_bench.WORDS
    assert figures["latency_ns"] == pytest.approx(1e9 * LATENCY, abs=1e9 * STEP)
    assert figures["icc_ma"] == pytest.approx(45.0, rel=1e-6)
    assert figures["idd_ma"] == pytest.approx(3.5, rel=1e-3)
    # the words are read after 10 ns, where the branches draw 2 mA
    assert figures["idd_word_ma"] == pytest.approx(2.0, rel=1e-6)
    assert figures["din_setup_ps"] == pytest.approx(180, abs=1)
    assert figures["din_hold_ps"] == pytest.approx(320, abs=1)


def test_first_stage_known_answer():
    time = np.arange(0.0, 10e-9, 1e-12)
    din, clock = branch_input(time, change_at=90e-12, rise_at=150e-12)
    setup, hold = demux_bench.first_stage_margins(time, din, clock, VDD / 2, 1e-9)
    assert 1e12 * setup == pytest.approx(60, abs=0.5)
    assert 1e12 * hold == pytest.approx(440, abs=0.5)


@pytest.mark.parametrize("early, late", [(8, 12), (12, 8)])
def test_first_stage_worst_edges(early, late):
    # a din change 60 ps late cuts the setup of its clock rise, one 50 ps early the hold of the rise before it
    time = np.arange(0.0, 10e-9, 1e-12)
    din, clock = branch_input(time, shifts={early: 60e-12, late: -50e-12})
    setup, hold = demux_bench.first_stage_margins(time, din, clock, VDD / 2, 1e-9)
    assert 1e12 * setup == pytest.approx(120, abs=0.5)
    assert 1e12 * hold == pytest.approx(270, abs=0.5)


def test_first_stage_ignores_rises_before_start():
    time = np.arange(0.0, 10e-9, 1e-12)
    din, clock = branch_input(time, shifts={2: 150e-12})
    setup, _ = demux_bench.first_stage_margins(time, din, clock, VDD / 2, 2e-9)
    assert 1e12 * setup == pytest.approx(180, abs=0.5)
    setup, _ = demux_bench.first_stage_margins(time, din, clock, VDD / 2, 0.0)
    assert 1e12 * setup == pytest.approx(30, abs=0.5)


def test_first_stage_without_changes_or_clock_fails():
    time = np.arange(0.0, 10e-9, 1e-12)
    din, clock = branch_input(time)
    with pytest.raises(ValueError, match="din"):
        demux_bench.first_stage_margins(time, np.zeros(time.size), clock, VDD / 2, 1e-9)
    with pytest.raises(ValueError, match="clock"):
        demux_bench.first_stage_margins(time, din, np.zeros(time.size), VDD / 2, 1e-9)


@pytest.mark.parametrize("tight, loose", [(0, 7), (7, 0)])
def test_worst_branch_margins(bits, tight, loose):
    inputs = {tight: {"rise_at": 230e-12}, loose: {"rise_at": 330e-12}}
    figures = demux_bench.measure_demux(synthetic_run(bits, inputs=inputs), bits, DELAY, VDD)
    assert figures["din_setup_ps"] == pytest.approx(130, abs=1)
    assert figures["din_hold_ps"] == pytest.approx(270, abs=1)


@pytest.mark.parametrize("flip", [(0, 0, 0), (7, 7, 7), (3, 4, 2)])
def test_one_wrong_bit(bits, flip):
    figures = demux_bench.measure_demux(synthetic_run(bits, flip=flip), bits, DELAY, VDD)
    assert figures["errors"] == 1
    assert figures["word_offset"] == 64 * first_word() - LAG


def test_slipped_bit_fails(bits):
    figures = demux_bench.measure_demux(synthetic_run(bits, slip=(5, 2)), bits, DELAY, VDD)
    assert figures["errors"] > 0


@pytest.mark.parametrize("swap", [(0, 1), (6, 7), (0, 7)])
def test_wrong_output_order_fails(bits, swap):
    figures = demux_bench.measure_demux(synthetic_run(bits, swap=swap), bits, DELAY, VDD)
    assert figures["errors"] > 0


@pytest.mark.parametrize("name", ["v(q3_6)", "v(o5)", "v(xw2.ck)"])
def test_missing_vector_fails(bits, name):
    trace = synthetic_run(bits)
    del trace[name]
    with pytest.raises(ValueError, match=name.replace("(", r"\(").replace(")", r"\)")):
        demux_bench.measure_demux(trace, bits, DELAY, VDD)


def test_stopped_word_clock_fails(bits):
    trace = synthetic_run(bits)
    trace["v(clk_word)"] = np.zeros(trace["time"].size)
    with pytest.raises(ValueError):
        demux_bench.measure_demux(trace, bits, DELAY, VDD)


def test_short_run_fails(bits):
    trace = synthetic_run(bits, stop=demux_bench.run_length(DELAY)[1] - demux_bench.WORD_PERIOD)
    with pytest.raises(ValueError, match="to compare"):
        demux_bench.measure_demux(trace, bits, DELAY, VDD)


def test_data_source_starts_at_the_first_bit():
    for first in (0, 1):
        text = demux_bench.data_source([first, first, 1 - first], Corner, 1e-9)
        lines = {line.split()[0]: line for line in text.splitlines()}
        high, low = "2.5000", "2.2000"
        assert lines["vdata_p"].split("pwl(")[1].split()[:2] == ["0.000000e+00", high if first else low]
        assert lines["vdata_n"].split("pwl(")[1].split()[:2] == ["0.000000e+00", low if first else high]


def test_deck_uses_the_step_limit():
    text = demux_bench.demux_deck(Corner, [1, 0] * 8, 1e-9, 5e-9)
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert tran == [f"tran 1p 5.0000n 0 {demux_bench.STEP_LIMIT}"]


class StubContext:
    vcc = 2.5
    vdd = VDD
    run_searching = bench.Context.run_searching

    def __init__(self, folder, failures=0, trace=None, temp=27):
        self.folder, self.failures, self.trace, self.ways = folder, failures, trace, []
        self.params = {"temp": temp}

    def run(self, name, text, wanted=()):
        self.ways.append(next(line for line in text.splitlines() if line.startswith("optran")))
        if len(self.ways) <= self.failures:
            raise spice.SimulationError("no convergence")
        if self.trace is not None:
            names = demux_bench.VECTORS
            columns = [self.trace["time"]] + [self.trace[name] for name in names]
            np.savetxt(self.folder / "demux.txt", np.column_stack(columns))
        return {}, self.folder


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="demux.txt"):
        demux_bench.demux_bench(StubContext(tmp_path))


def test_operating_point_ways_in_turn(tmp_path):
    context = StubContext(tmp_path, failures=1)
    with pytest.raises(spice.SimulationError, match="demux.txt"):
        demux_bench.demux_bench(context)
    assert len(context.ways) == 2 and context.ways[0] != context.ways[1]

    context = StubContext(tmp_path, failures=len(bench.OPERATING_POINT_WAYS))
    with pytest.raises(spice.SimulationError, match="no operating point"):
        demux_bench.demux_bench(context)


def test_hot_corner_starts_with_the_fine_pseudo_transient(tmp_path):
    hot = StubContext(tmp_path, failures=1, temp=125)
    with pytest.raises(spice.SimulationError, match="demux.txt"):
        demux_bench.demux_bench(hot)
    assert hot.ways == [bench.HOT_WAYS[0], bench.OPERATING_POINT_WAYS[0]]

    cold = StubContext(tmp_path, failures=1, temp=-40)
    with pytest.raises(spice.SimulationError, match="demux.txt"):
        demux_bench.demux_bench(cold)
    assert bench.HOT_WAYS[0] not in cold.ways


def test_whole_bench_on_a_written_run(tmp_path, bits):
    figures = demux_bench.demux_bench(StubContext(tmp_path, trace=synthetic_run(bits)))
    assert (figures["errors"], figures["bits"], figures["word_offset"]) == (0, 512, 64 * first_word() - LAG)
