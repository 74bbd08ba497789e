from pathlib import Path

import numpy as np
import pytest

from waira.measure import (compare, crossings, error_indices, energy_pj, eye, held_offset_hz, high_fraction,
                           launch_difference,
                           line_fit, phase_drift_ui, read_wrdata, sampler_latency, unheld_offset_hz, vco_coverage)
from waira.prbs import prbs7

CASES = Path(__file__).parent / "cases"
UI = 62.5e-12


# read_wrdata

def test_wrdata_pairs():
    data = read_wrdata(CASES / "wrdata_pairs.txt", ["a", "b"])
    assert data["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert data["a"] == pytest.approx([1.0, 1.5, 2.0])
    assert data["b"] == pytest.approx([-2.0, -2.5, -3.0])


def test_wrdata_single_scale_with_header():
    data = read_wrdata(CASES / "wrdata_single.txt", ["a", "b"])
    assert data["a"] == pytest.approx([1.0, 1.5, 2.0])
    assert data["b"] == pytest.approx([-2.0, -2.5, -3.0])


@pytest.mark.parametrize("case, names", [
    ("wrdata_empty.txt", ["a"]), ("wrdata_nan.txt", ["a", "b"]), ("wrdata_garbled.txt", ["a", "b"]),
    ("wrdata_short_line.txt", ["a", "b"]), ("wrdata_bad_header.txt", ["a", "b"]),
    ("wrdata_pairs.txt", ["a", "b", "c", "d", "e"]), ("wrdata_pairs.txt", []),
])
def test_wrdata_bad_input_raises(case, names):
    with pytest.raises(ValueError):
        read_wrdata(CASES / case, names)


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt", ["a"])


# crossings

def test_crossings_of_a_sine():
    t = np.linspace(0, 1e-9, 2001)
    v = np.sin(2 * np.pi * 2e9 * t + 0.3)
    rising = crossings(t, v, direction=1)
    falling = crossings(t, v, direction=-1)
    first_rising = (2 * np.pi - 0.3) / (2 * np.pi * 2e9)
    assert rising == pytest.approx(first_rising + np.arange(2) * 0.5e-9, abs=1e-14)
    assert falling == pytest.approx(first_rising - 0.25e-9 + np.arange(2) * 0.5e-9, abs=1e-14)
    assert len(crossings(t, v)) == 4


def test_crossings_at_a_level():
    assert crossings([0, 1, 2], [0.0, 2.0, 0.0], level=0.5) == pytest.approx([0.25, 1.75])
    assert crossings([0, 1, 2], [0.0, 2.0, 0.0], level=0.5, direction=-1) == pytest.approx([1.75])


# compare

STRIDE = 8


def streams_for(sent, offset, words):
    return [[sent[j * STRIDE + k + offset] for j in range(words)] for k in range(STRIDE)]


@pytest.mark.parametrize("offset", [0, 13, 40])
def test_compare_finds_the_latency(offset):
    sent = prbs7(800)
    streams = streams_for(sent, offset, 90)
    errors, compared, found = compare(sent, 256, streams, STRIDE, max_latency=40)
    assert (errors, found) == (0, offset)
    assert compared == 90 * STRIDE - (256 - offset)


def test_compare_counts_bits_past_the_end_as_not_compared():
    streams = streams_for(prbs7(900), 5, 100)
    errors, compared, found = compare(prbs7(700), 256, streams, STRIDE, max_latency=20)
    assert (errors, compared, found) == (0, 700 - 256, 5)


def test_compare_slipped_bit_counts_errors():
    sent = prbs7(800)
    streams = streams_for(sent, 13, 90)
    del streams[3][50]
    errors, compared, found = compare(sent, 256, streams, STRIDE, max_latency=40)
    assert found == 13
    assert 10 < errors < 40


def test_compare_swapped_outputs_count_errors():
    sent = prbs7(800)
    streams = streams_for(sent, 13, 90)
    streams[2], streams[5] = streams[5], streams[2]
    errors, compared, found = compare(sent, 256, streams, STRIDE, max_latency=40)
    assert found == 13
    assert errors > 0.3 * 2 * (compared / STRIDE)


@pytest.mark.parametrize("streams", [[[0] * 90] * STRIDE, [[1] * 90] * STRIDE,
                                     streams_for(prbs7(800), 0, 33), streams_for(prbs7(800), 0, 90)[:7]])
def test_compare_dead_or_short_streams_raise(streams):
    with pytest.raises(ValueError):
        compare(prbs7(800), 256, streams, STRIDE, max_latency=40)


# eye

def nrz(bits, ui, rise, levels, jitter):
    """Corners of a trapezoid NRZ wave; boundary i moves by jitter[i]."""
    times, volts = [0.0], [levels[0]]
    for index in range(1, len(bits)):
        if levels[index] != levels[index - 1]:
            edge = index * ui + jitter[index]
            times += [edge - rise / 2, edge + rise / 2]
            volts += [levels[index - 1], levels[index]]
    times.append(len(bits) * ui)
    volts.append(levels[-1])
    return np.array(times), np.array(volts)


def eye_case(levels=None, spread=0.1):
    bits = prbs7(254)
    levels = levels or [0.2 if bit else -0.2 for bit in bits]
    jitter = [spread * UI / 2 * (1 if index % 2 else -1) for index in range(len(bits))]
    t, v = nrz(bits, UI, 20e-12, levels, jitter)
    sample_times = (np.arange(1, len(bits) - 1) + 0.5) * UI
    return bits, t, v, sample_times


def test_eye_known_opening():
    _, t, v, sample_times = eye_case()
    result = eye(t, v, sample_times, UI)
    assert result["eye_height"] == pytest.approx(0.4, abs=1e-9)
    assert result["eye_width"] == pytest.approx(0.9, abs=1e-9)
    assert result["crossing_phase"] == pytest.approx(0.5, abs=0.01)


def test_eye_same_for_inverted_data():
    _, t, v, sample_times = eye_case()
    result = eye(t, -v, sample_times, UI)
    assert result["eye_height"] == pytest.approx(0.4, abs=1e-9)
    assert result["eye_width"] == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_eye_takes_the_worst_one_and_zero(reverse):
    bits = prbs7(254)
    levels = [0.2 if bit else -0.2 for bit in bits]
    ones, zeros = [i for i, b in enumerate(bits) if b], [i for i, b in enumerate(bits) if not b]
    levels[ones[5]], levels[ones[-5]] = 0.15, 0.18
    levels[zeros[5]], levels[zeros[-5]] = -0.17, -0.12
    if reverse:
        bits, levels = bits[::-1], levels[::-1]
    t, v = nrz(bits, UI, 20e-12, levels, [0.0] * len(bits))
    sample_times = (np.arange(1, len(bits) - 1) + 0.5) * UI
    assert eye(t, v, sample_times, UI)["eye_height"] == pytest.approx(0.15 - -0.12, abs=1e-9)


def test_eye_with_wrong_bits_reads_closed():
    bits, t, v, sample_times = eye_case()
    wrong = [1 - bit for bit in bits[1:-1]]
    assert eye(t, v, sample_times, UI, bits=wrong)["eye_height"] == pytest.approx(-0.4, abs=1e-9)


def test_eye_sampling_outside_the_wave_raises():
    _, t, v, sample_times = eye_case()
    with pytest.raises(ValueError):
        eye(t, v, sample_times + 10 * UI, UI)


@pytest.mark.parametrize("shift, drift", [(0.1, -0.1), (-0.1, 0.1)])
def test_phase_drift_follows_the_clock(shift, drift):
    bits, t, v, sample_times = eye_case(spread=0.0)
    edges = crossings(t, v)
    assert phase_drift_ui(sample_times, edges, UI) == pytest.approx(0.0, abs=1e-9)
    late = sample_times.copy()
    late[len(late) // 2:] += shift * UI
    assert phase_drift_ui(late, edges, UI) == pytest.approx(drift, abs=1e-9)


# energy

def test_energy_of_known_currents():
    times = np.array([0.0, 1e-9, 2e-9])
    amps = np.array([0.01, 0.03, 0.01])
    groups = {"vcc": (2.5, 0.1), "vdd": (1.2, (times, amps))}
    assert energy_pj(groups, (0.0, 2e-9), 16e9) == pytest.approx((0.25 + 1.2 * 0.02) / 16e9 * 1e12)
    assert energy_pj(groups, (0.5e-9, 1e-9), 16e9) == pytest.approx((0.25 + 1.2 * 0.025) / 16e9 * 1e12)


@pytest.mark.parametrize("groups, window", [
    ({"vcc": (2.5, -0.1)}, (0, 1e-9)),
    ({"vcc": (2.5, (np.array([0.0, 1e-9]), np.array([0.1, 0.1])))}, (0, 2e-9)),
    ({"vcc": (2.5, float("nan"))}, (0, 1e-9)),
    ({"vcc": (2.5, 0.1)}, (1e-9, 0)),
    ({}, (0, 1e-9)),
])
def test_energy_bad_input_raises(groups, window):
    with pytest.raises(ValueError):
        energy_pj(groups, window, 16e9)


# vco coverage

def test_coverage_joins_overlapping_bands_in_any_order():
    bands = [(0, 6.0e9, 6.9e9), (1, 6.7e9, 7.6e9), (2, 7.4e9, 8.3e9), (3, 8.2e9, 9.1e9)]
    assert vco_coverage(bands) == (6.0e9, 9.1e9)
    assert vco_coverage(bands[::-1]) == (6.0e9, 9.1e9)


def test_coverage_stops_at_a_gap():
    bands = [(3, 8.6e9, 9.5e9), (0, 6.0e9, 6.9e9), (2, 7.4e9, 8.3e9), (1, 6.7e9, 7.6e9)]
    assert vco_coverage(bands) == (6.0e9, 8.3e9)
    assert vco_coverage(bands, target=9e9) == (8.6e9, 9.5e9)


@pytest.mark.parametrize("bands", [[(0, 6e9, 7.9e9), (1, 8.1e9, 9e9)], [(0, 8.5e9, 9e9)], [],
                                   [(0, 9e9, 7e9)]])
def test_coverage_failure_raises(bands):
    with pytest.raises(ValueError):
        vco_coverage(bands)


def test_error_indices_names_the_wrong_bits():
    sent = prbs7(400)
    streams = [[sent[j * 4 + k + 3] for j in range(90)] for k in range(4)]
    streams[2][50] ^= 1
    streams[0][10] ^= 1
    assert error_indices(sent, 0, streams, 4, 3) == [43, 205]
    # bits before first_index are not judged
    assert error_indices(sent, 100, streams, 4, 3) == [205]


# line fit and the loop's offsets

def test_line_fit_of_a_ramp_on_uneven_steps():
    t = np.concatenate([np.linspace(0, 1e-9, 5), np.linspace(1.001e-9, 4e-9, 400)])
    slope, mean = line_fit(t, 0.3 + 2e6 * t, 1e-9, 3e-9)
    assert slope == pytest.approx(2e6, rel=1e-9)
    assert mean == pytest.approx(0.3 + 2e6 * 2e-9, rel=1e-9)


@pytest.mark.parametrize("window", [(2e-9, 1e-9), (-1e-9, 1e-9), (0, 5e-9)])
def test_line_fit_outside_the_waveform_raises(window):
    t = np.linspace(0, 4e-9, 100)
    with pytest.raises(ValueError):
        line_fit(t, t, *window)


def test_held_offset_adds_both_ports():
    t = np.linspace(0, 10e-9, 1001)
    vp = np.full(t.size, 1.62)
    # vi climbs 10 mV across the window, 5 mV above vctl on average
    vi = 1.60 + 1e6 * t
    held = held_offset_hz(t, vp, vi, 1.60, 0.2e9, 15e6, (0, 10e-9))
    assert held == pytest.approx(0.2e9 * 0.02 + 15e6 * 0.005, rel=1e-9)
    assert held_offset_hz(t, 3.2 - vp, 3.2 - vi, 1.60, 0.2e9, 15e6, (0, 10e-9)) == pytest.approx(-held, rel=1e-9)


@pytest.mark.parametrize("kp, ki", [(0.0, 15e6), (0.2e9, -1.0), (float("nan"), 15e6)])
def test_held_offset_needs_positive_gains(kp, ki):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        held_offset_hz(t, t, t, 1.6, kp, ki, (0, 10e-9))


@pytest.mark.parametrize("drift", [0.1, -0.1])
def test_unheld_offset_of_a_known_slip(drift):
    # 0.1 UI slipped over three quarters of a 24 ns window: 6.25 ps in 18 ns at 8 GHz
    offset = unheld_offset_hz(drift, (1e-9, 25e-9), UI, 8e9)
    assert offset == pytest.approx(8e9 * np.sign(drift) * 6.25e-12 / 18e-9, rel=1e-9)
    assert np.sign(offset) == np.sign(drift)


def test_unheld_offset_bad_window_raises():
    with pytest.raises(ValueError):
        unheld_offset_hz(0.1, (25e-9, 1e-9), UI, 8e9)


# time a flag spends high

def flag(t, edges, rise=0.2e-9):
    """A 1.2 V flag set and cleared at the given (set, clear) pairs, with linear edges of rise seconds."""
    v = np.zeros(t.size)
    for set_at, clear_at in edges:
        v += np.clip((t - set_at) / rise, 0, 1) - np.clip((t - clear_at) / rise, 0, 1)
    return 1.2 * v


def test_high_fraction_of_known_pulses():
    t = np.linspace(0, 10e-9, 1001)
    # high from 2.1 to 3.1 ns and from 6.1 to 8.1 ns at vdd/2: 3 ns of an 8 ns window
    v = flag(t, [(2e-9, 3e-9), (6e-9, 8e-9)])
    assert high_fraction(t, v, 0.6, (1e-9, 9e-9)) == pytest.approx(0.375, abs=1e-9)
    assert high_fraction(t, 1.2 - v, 0.6, (1e-9, 9e-9)) == pytest.approx(0.625, abs=1e-9)


def test_high_fraction_cuts_a_pulse_at_the_window_edges():
    t = np.linspace(0, 10e-9, 137)
    v = flag(t, [(2e-9, 7e-9)])
    assert high_fraction(t, v, 0.6, (3e-9, 9e-9)) == pytest.approx(4.1 / 6, abs=1e-9)
    assert high_fraction(t, v, 0.6, (4e-9, 5e-9)) == pytest.approx(1.0)
    assert high_fraction(t, v, 0.6, (8e-9, 10e-9)) == 0.0


@pytest.mark.parametrize("t, v, window", [
    (np.linspace(0, 1e-9, 11), np.zeros(10), (0, 1e-9)),
    (np.linspace(0, 1e-9, 11), np.r_[np.zeros(5), np.nan, np.zeros(5)], (0, 1e-9)),
    (np.linspace(1e-9, 0, 11), np.zeros(11), (0, 1e-9)),
    (np.linspace(0, 1e-9, 11), np.zeros(11), (0, 2e-9)),
    (np.linspace(0, 1e-9, 11), np.zeros(11), (1e-9, 0)),
    (np.zeros(0), np.zeros(0), (0, 1e-9)),
])
def test_high_fraction_bad_input_raises(t, v, window):
    with pytest.raises(ValueError):
        high_fraction(t, v, 0.6, window)


# two runs overlaid up to the first data edge

def launch_run(shift=0.0, step=0.0, points=2001):
    time = np.linspace(0, 2.5e-9, points)
    clock = np.sin(2 * np.pi * 8e9 * (time - shift))
    data = 0.3 + step * (time > 1e-9)
    return time, data, clock


def test_launch_difference_of_equal_runs_is_zero():
    data, clock = launch_difference(launch_run(), launch_run(points=1777), 2e-9)
    assert data == pytest.approx(0, abs=1e-12)
    assert clock == pytest.approx(0, abs=1e-14)


@pytest.mark.parametrize("order", [0, 1])
def test_launch_difference_finds_a_step_and_a_shift(order):
    runs = [launch_run(), launch_run(shift=0.5e-12, step=0.02)]
    data, clock = launch_difference(runs[order], runs[1 - order], 2e-9)
    assert data == pytest.approx(0.02, rel=1e-9)
    assert clock == pytest.approx(0.5e-12, rel=1e-3)


def test_launch_difference_short_run_or_lost_crossing_raises():
    with pytest.raises(ValueError, match="does not cover"):
        launch_difference(launch_run(), launch_run(), 3e-9)
    time, data, clock = launch_run()
    flat = np.where(time > 1.5e-9, 1.0, clock)
    with pytest.raises(ValueError, match="cross"):
        launch_difference(launch_run(), (time, data, flat), 2e-9)


# the sent bit behind each sampling instant

@pytest.mark.parametrize("latency", [0, 3, -2])
def test_sampler_latency_finds_the_sent_bits(latency):
    bits = prbs7(254)
    sample_times = (np.arange(10, 240) + 0.5) * UI
    samples = np.array([0.2 if bits[index - latency] else -0.2 for index in range(10, 240)])
    indices, wrong = sampler_latency(sample_times, samples, bits, 0.0, UI)
    assert wrong == 0
    assert list(indices) == list(range(10 - latency, 240 - latency))


def test_sampler_latency_without_a_fit_raises():
    with pytest.raises(ValueError):
        sampler_latency(np.array([0.5, 1.5]) * UI, np.array([0.1, -0.1]), [1, 0], 5e-9, UI)
    with pytest.raises(ValueError):
        sampler_latency(np.array([]), np.array([]), [1, 0], 0.0, UI)


def test_eye_folded_by_the_sent_bits():
    bits, t, v, sample_times = eye_case(spread=0.0)
    samples = np.interp(sample_times, t, v)
    indices, _ = sampler_latency(sample_times, samples, bits, 0.0, UI)
    assert eye(t, v, sample_times, UI, bits=[bits[i] for i in indices])["eye_height"] == pytest.approx(0.4, abs=1e-9)
    late = [bits[i - 1] for i in indices]
    assert eye(t, v, sample_times, UI, bits=late)["eye_height"] < 0


def test_closed_eye_reads_negative_only_with_the_sent_bits():
    bits = prbs7(254)
    levels = [0.2 if bit else -0.2 for bit in bits]
    # one sent one arrives below the highest zero
    levels[[i for i, b in enumerate(bits) if b][20]] = -0.25
    t, v = nrz(bits, UI, 20e-12, levels, [0.0] * len(bits))
    sample_times = (np.arange(1, len(bits) - 1) + 0.5) * UI
    assert eye(t, v, sample_times, UI)["eye_height"] == pytest.approx(0.4, abs=1e-9)
    indices, wrong = sampler_latency(sample_times, np.interp(sample_times, t, v), bits, 0.0, UI)
    assert wrong == 1
    assert eye(t, v, sample_times, UI, bits=[bits[i] for i in indices])["eye_height"] == pytest.approx(-0.05, abs=1e-9)


def test_training_trace_reader(tmp_path):
    from waira import plots

    path = tmp_path / "edge.jsonl"
    path.write_text('{"time_us": 0.0, "band": 4, "vco_ghz": 9.0}\n{"time_us": 0.5, "band": 2, "vco_ghz": 7.9}\n')
    trace = plots.read_trace(path)
    assert list(trace["band"]) == [4, 2]
    assert trace["time_us"][1] == 0.5
    (tmp_path / "empty.jsonl").write_text("\n")
    with pytest.raises(ValueError):
        plots.read_trace(tmp_path / "empty.jsonl")
    (tmp_path / "garbled.jsonl").write_text('{"time_us": 0.0, "band"\n')
    with pytest.raises(ValueError):
        plots.read_trace(tmp_path / "garbled.jsonl")
    with pytest.raises(FileNotFoundError):
        plots.read_trace(tmp_path / "missing.jsonl")
