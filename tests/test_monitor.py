import numpy as np
import pytest

from waira import measure, monitor

UI = monitor.UI


def counting(low_start, high_start, calls=None):
    """Mismatch counts of a monitor whose eye edges lie between the given codes."""
    def count_at(codes):
        if calls is not None:
            calls.append(list(codes))
        return {code: max(0, code - high_start + 1) * 3 if code >= monitor.HIGH_CENTRE
                else max(0, low_start - code + 1) * 2 if code <= monitor.LOW_CENTRE else 0 for code in codes}
    return count_at


def test_thresholds_are_offset_binary_on_the_bus():
    # 6.25 mV a code at the latch is 8.33 mV on the bus through the 3/4 divider
    assert monitor.threshold_v(0) == pytest.approx(-0.2625)
    assert monitor.threshold_v(63) == pytest.approx(0.2625)
    assert monitor.threshold_v(32) - monitor.threshold_v(31) == pytest.approx(6.25e-3 / 0.75)
    assert monitor.threshold_v(31) == pytest.approx(-monitor.threshold_v(32))


def test_predicted_codes_at_the_recorded_eye():
    # lowest one +241.1 mV and highest zero -237.6 mV: code 61 lies at +245.8 mV and code 2 at -245.8 mV
    assert monitor.predicted_codes(0.2411, -0.2376) == (2, 3, 60, 61)
    assert monitor.threshold_v(60) < 0.2411 < monitor.threshold_v(61)
    assert monitor.threshold_v(2) < -0.2376 < monitor.threshold_v(3)


def test_predicted_codes_in_both_orders():
    assert monitor.predicted_codes(0.2, -0.1) == (19, 20, 55, 56)
    assert monitor.predicted_codes(0.1, -0.2) == (7, 8, 43, 44)
    # an eye beyond the DAC's range is held to the end codes, so the scan itself finds the end
    assert monitor.predicted_codes(0.4, -0.4) == (0, 1, 62, 63)
    with pytest.raises(ValueError, match="no eye"):
        monitor.predicted_codes(-0.05, 0.05)


def test_guessed_first_round_closes_at_once():
    calls = []
    assert monitor.scan_edges(counting(2, 61, calls), guess=(2, 3, 60, 61))[:2] == (2, 61)
    assert calls == [[2, 3, 60, 61]]


@pytest.mark.parametrize("guess", [(5, 6, 50, 51), (0, 1, 62, 63), (20, 21, 40, 41)])
def test_wrong_guess_still_finds_both_edges(guess):
    calls = []
    assert monitor.scan_edges(counting(3, 58, calls), guess=guess)[:2] == (3, 58)
    assert calls[0] == list(guess)
    assert len(calls) <= monitor.ROUNDS


def test_guess_outside_the_codes_fails():
    with pytest.raises(ValueError, match="outside"):
        monitor.scan_edges(counting(3, 58), guess=(-1, 0, 58, 64))


@pytest.mark.parametrize("low, high", [(3, 58), (20, 40), (1, 62), (30, 33)])
def test_scan_finds_both_edges(low, high):
    calls = []
    found_low, found_high, counts = monitor.scan_edges(counting(low, high, calls))
    assert (found_low, found_high) == (low, high)
    assert counts[high] > 0 and counts[high - 1] == 0
    assert counts[low] > 0 and counts[low + 1] == 0
    assert len(calls) <= monitor.ROUNDS


def test_unequal_edges_in_both_orders():
    narrow_top = monitor.scan_edges(counting(10, 40))[:2]
    narrow_bottom = monitor.scan_edges(counting(24, 55))[:2]
    assert narrow_top == (10, 40)
    assert narrow_bottom == (24, 55)
    assert monitor.scanned_height_v(*narrow_top) == pytest.approx(29 * 6.25e-3 / 0.75)
    assert monitor.scanned_height_v(*narrow_bottom) == pytest.approx(30 * 6.25e-3 / 0.75)


def test_height_is_between_the_half_steps():
    # top edge between codes 49 and 50, bottom between 9 and 10
    assert monitor.scanned_height_v(9, 50) == pytest.approx((49.5 - 31.5 - (9.5 - 31.5)) * 6.25e-3 / 0.75)
    assert monitor.scanned_height_v(9, 50) == pytest.approx(monitor.threshold_v(49.5) - monitor.threshold_v(9.5))
    with pytest.raises(ValueError):
        monitor.scanned_height_v(40, 20)
    with pytest.raises(ValueError):
        monitor.scanned_height_v(-1, 20)


def test_scan_that_never_starts_fails():
    def open_top(codes):
        return {code: 0 if code >= monitor.LOW_CENTRE else 5 for code in codes}

    def open_bottom(codes):
        return {code: 0 if code <= monitor.HIGH_CENTRE else 5 for code in codes}

    with pytest.raises(ValueError, match="above the DAC"):
        monitor.scan_edges(open_top)
    with pytest.raises(ValueError, match="below the DAC"):
        monitor.scan_edges(open_bottom)


def test_closed_eye_and_missing_counts_fail():
    with pytest.raises(ValueError, match="centre"):
        monitor.scan_edges(lambda codes: {code: 1 for code in codes})
    with pytest.raises(ValueError, match="centre"):
        monitor.scan_edges(counting(25, 32))
    with pytest.raises(ValueError, match="came back"):
        monitor.scan_edges(lambda codes: {code: 0 for code in codes[1:]})


def test_non_monotonic_counts_fail():
    def bumpy(codes):
        counts = counting(5, 50)(codes)
        if 56 in counts:
            counts[56] = 0
        return counts

    with pytest.raises(ValueError, match="grow"):
        monitor.scan_edges(bumpy, probes=8)


def test_round_bound_is_a_count():
    with pytest.raises(ValueError, match="rounds"):
        monitor.scan_edges(counting(3, 58), probes=1, rounds=3)
    calls = []
    monitor.scan_edges(counting(3, 58, calls), probes=1, rounds=7)
    assert sum(len(codes) for codes in calls) <= 16


def test_decisions_and_mismatches():
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.where((time // (2 * UI)) % 2 == 0, 0.2, -0.2)
    instants = np.arange(4) * 2 * UI + 10e-12
    assert list(monitor.decisions(time, wave, instants, 20e-12)) == [True, False, True, False]
    # a swapped polarity disagrees everywhere
    assert monitor.mismatch_count(monitor.decisions(time, wave, instants, 20e-12),
                                  monitor.decisions(time, -wave, instants, 20e-12)) == 4
    with pytest.raises(ValueError):
        monitor.mismatch_count([True, False], [True])
    with pytest.raises(ValueError):
        monitor.decisions(time, wave[:-1], instants, 20e-12)
    with pytest.raises(ValueError):
        monitor.decisions(time, wave, instants + 1e-9, 0.0)


def recording(values):
    """Data flat over the middle of each UI with 20 ps edges, and a half-rate clock rising mid-bit on even bits."""
    time = np.arange(0, (len(values) + 1) * UI, 0.5e-12)
    index = np.minimum((time // UI).astype(int), len(values) - 1)
    wave = np.array(values)[index]
    position = time % UI
    previous = np.array(values)[np.maximum(index - 1, 0)]
    ramp = position < 20e-12
    wave[ramp] = previous[ramp] + (wave[ramp] - previous[ramp]) * position[ramp] / 20e-12
    clock = np.sin(np.pi * (time - UI / 2) / UI)
    return time, wave, clock


def test_known_eye_at_rising_instants():
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1]
    values = [0.25, -0.1, 0.15, 0.2, -0.3, -0.12, 0.18, -0.22, 0.3, 0.26, -0.09, 0.21]
    time, wave, clock = recording(values)
    instants = monitor.rising_instants(time, clock, 0, time[-1] - UI)
    # rising clock edges fall on the middle of the even bits only
    assert np.allclose((instants - UI / 2) / (2 * UI), np.round((instants - UI / 2) / (2 * UI)))
    even = [int(round((instant - UI / 2) / UI)) for instant in instants]
    assert even == [0, 2, 4, 6, 8, 10]
    height = monitor.transistor_eye_v(time, wave, instants, [bits[index] for index in even])
    # the worst even one is bit 2 and the worst even zero bit 10; the odd bits never count
    assert height == pytest.approx(0.15 - (-0.09), abs=1e-9)
    swapped = monitor.transistor_eye_v(time, wave, instants, [1 - bits[index] for index in even])
    assert swapped < 0
    with pytest.raises(ValueError):
        monitor.transistor_eye_v(time, wave, instants, [bits[index] for index in even][:-1])


def test_recording_without_clock_fails(tmp_path):
    path = tmp_path / "recording.txt"
    path.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, monitor.RECORDED)
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "none.txt", monitor.RECORDED)
    flat = np.zeros(100)
    with pytest.raises(ValueError, match="clk_i"):
        monitor.rising_instants(np.arange(100) * 1e-12, flat, 0, 1e-10)


def test_scaled_recording_keeps_common_mode():
    recording = {"time": np.array([0.0, 1e-12]), "v(datap)": np.array([2.4, 2.2]), "v(datan)": np.array([2.2, 2.4])}
    half = monitor.scaled(recording, 0.5)
    assert np.allclose(half["v(datap)"] - half["v(datan)"], [0.1, -0.1])
    assert np.allclose(half["v(datap)"] + half["v(datan)"], [4.6, 4.6])
    with pytest.raises(ValueError):
        monitor.scaled(recording, 0.0)


def test_source_table_columns_in_order():
    time = np.array([0.0, 4e-12])
    recording = {"time": time, "v(datap)": np.array([1.0, 2.0]), "v(datan)": np.array([3.0, 3.0]),
                 "v(clkip)": np.array([0.0, 4.0]), "v(clkin)": np.array([5.0, 1.0]),
                 "i(vmonp)": np.zeros(2), "i(vmonn)": np.zeros(2)}
    rows = [line.split() for line in monitor.source_table(recording, 4e-12).splitlines()]
    assert len(rows) == 4
    assert [float(value) for value in rows[2]] == pytest.approx([2e-12, 1.5, 3.0, 2.0, 3.0])
    # a table from 1 ps starts its own time at zero
    late = [line.split() for line in monitor.source_table(recording, 4e-12, 1e-12).splitlines()]
    assert len(late) == 3
    assert [float(value) for value in late[1]] == pytest.approx([1e-12, 1.5, 3.0, 2.0, 3.0])
    with pytest.raises(KeyError):
        monitor.source_table({"time": time, "v(datap)": time}, 4e-12)


def test_source_table_adds_the_pin_current_over_the_bus_resistance():
    time = np.array([0.0, 2e-12])
    recording = {"time": time, "v(datap)": np.array([2.3, 2.3]), "v(datan)": np.array([2.2, 2.2]),
                 "v(clkip)": np.zeros(2), "v(clkin)": np.zeros(2),
                 "i(vmonp)": np.array([400e-6, 400e-6]), "i(vmonn)": np.array([200e-6, 200e-6])}
    row = [float(value) for value in monitor.source_table(recording, 1e-12).split()]
    # 400 uA over 37.5 ohm is 15 mV, 200 uA is 7.5 mV; swapped currents would give 2.3075 and 2.215
    assert row == pytest.approx([0.0, 2.315, 2.2075, 0.0, 0.0])
    with pytest.raises(KeyError):
        monitor.source_table({key: value for key, value in recording.items() if key != "i(vmonn)"}, 1e-12)
