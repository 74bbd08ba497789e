import json
import math
from pathlib import Path

import numpy as np
import pytest

from waira import blocks, loop, model, model_acquisition

SPU = 16
STEP_UI = 0.2e9 * 50e-6 * 1e3 / 8e9


def cursor_pulse(cursors, lead=3, trail=3):
    """Piecewise-constant pulse, one value a UI, zero UIs either side."""
    values = [0.0] * lead + list(cursors) + [0.0] * trail
    return np.repeat(values, SPU)


def triangle(amplitude, half_width_ui, samples_per_ui, span_ui=8.0, peak_ui=4.0):
    time_ui = np.arange(int(span_ui * samples_per_ui)) / samples_per_ui
    return amplitude * np.clip(1 - np.abs(time_ui - peak_ui) / half_width_ui, 0, None)


FIRST_ORDER = {"cp_f": 0.0, "ci_f": math.inf, "rj_ui_rms": 0.0, "pattern": "clock", "latency_ui": 0}


# peak-distortion eye

def test_known_cursors_give_known_height():
    eye = model.pulse_response_eye(cursor_pulse([0.02, 0.5, 0.1, 0.05, 0.03]), SPU)
    assert eye.height_v == pytest.approx(0.3, abs=1e-9)
    assert eye.main_v == pytest.approx(0.5, abs=1e-9)


def test_negative_post_cursor_counts_by_magnitude():
    eye = model.pulse_response_eye(cursor_pulse([0.5, -0.1]), SPU)
    assert eye.height_v == pytest.approx(0.4, abs=1e-9)


def test_triangle_width_at_zero_and_offset_threshold():
    pulse = triangle(0.4, 1.0, SPU)
    assert model.pulse_response_eye(pulse, SPU).width_ui == pytest.approx(1.0, abs=0.01)
    assert model.pulse_response_eye(pulse, SPU).height_v == pytest.approx(0.4, abs=1e-6)
    assert model.pulse_response_eye(pulse, SPU, offset_mv=50).width_ui == pytest.approx(0.75, abs=0.01)
    assert model.pulse_response_eye(pulse, SPU, offset_mv=-50).width_ui == pytest.approx(0.75, abs=0.01)


def test_triangle_with_isi_and_fractional_sampling():
    # 32/3 samples a UI puts the triangle's corners on samples
    eye = model.pulse_response_eye(triangle(1.0, 1.5, 32 / 3, peak_ui=4.5), 32 / 3)
    assert eye.height_v == pytest.approx(1 / 3, abs=2e-3)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)


def test_jitter_span_lowers_height_and_width():
    eye = model.pulse_response_eye(triangle(0.4, 1.0, SPU), SPU, jitter_uipp=0.2)
    assert eye.height_v == pytest.approx(0.32, abs=2e-3)
    assert eye.width_ui == pytest.approx(0.8, abs=0.01)


def test_shift_in_time_keeps_the_eye():
    pulse = triangle(0.3, 1.3, SPU) + cursor_pulse([0.0, 0.0, 0.0, 0.0, -0.04, 0.02], lead=2, trail=0)[:8 * SPU]
    shifted = np.concatenate([np.zeros(37), pulse])
    first = model.pulse_response_eye(pulse, SPU)
    second = model.pulse_response_eye(shifted, SPU)
    assert second.height_v == pytest.approx(first.height_v, abs=1e-9)
    assert second.width_ui == pytest.approx(first.width_ui, abs=1e-6)


def test_closed_eye_is_negative_with_no_width():
    eye = model.pulse_response_eye(cursor_pulse([0.3, 0.5, 0.3]), SPU)
    assert eye.height_v == pytest.approx(-0.1, abs=1e-9)
    assert eye.width_ui == 0.0


@pytest.mark.parametrize("pulse, samples_per_ui", [
    (np.where(np.arange(96) == 50, np.nan, triangle(0.4, 1.0, SPU)[:96]), SPU),
    (np.where(np.arange(96) == 50, np.inf, triangle(0.4, 1.0, SPU)[:96]), SPU),
    (triangle(0.4, 1.0, SPU)[56:88], SPU),
    (triangle(0.4, 1.0, SPU), 1),
    (triangle(0.4, 1.0, SPU), "sixteen"),
    (np.stack([triangle(0.4, 1.0, SPU)] * 2), SPU),
    (-triangle(0.4, 1.0, SPU), SPU),
])
def test_garbled_pulse_raises(pulse, samples_per_ui):
    with pytest.raises(ValueError):
        model.pulse_response_eye(pulse, samples_per_ui)


def test_eye_figures_from_params():
    params = {"pulse_v": triangle(0.4, 1.0, SPU), "samples_per_ui": SPU}
    assert model.model_eye_height_mv(params) == pytest.approx(400, abs=0.01)
    assert model.model_eye_width_ui(params) == pytest.approx(1.0, abs=0.01)
    with pytest.raises(ValueError):
        model.model_eye_height_mv({"samples_per_ui": SPU})


def test_offset_timing_from_pulse_and_from_diamond():
    width, offset_ui = model.timing_budget({"pulse_v": triangle(0.4, 1.0, SPU), "samples_per_ui": SPU,
                                            "offset_mv": 50})
    assert width == pytest.approx(1.0, abs=0.01)
    assert offset_ui == pytest.approx(0.25, abs=0.01)
    assert model.timing_budget({"eye_width_ui": 0.6, "eye_height_mv": 120, "offset_mv": 10}) == \
        pytest.approx((0.6, 0.1))


# loop

def test_linear_first_order_bandwidth_and_icp():
    frequencies = np.array([1, 2, 4, 6, 8, 12, 20, 30]) * 1e6
    expected = STEP_UI / 0.5 * 16e9 / (2 * math.pi)
    single = loop.bandwidth_hz(frequencies, loop.jitter_transfer(
        FIRST_ORDER, frequencies, 0.1, 5000, 50000, detector="linear"))
    double = loop.bandwidth_hz(frequencies, loop.jitter_transfer(
        {**FIRST_ORDER, "icp_a": 100e-6}, frequencies, 0.1, 5000, 50000, detector="linear"))
    assert single == pytest.approx(expected, rel=0.1)
    assert double == pytest.approx(2 * expected, rel=0.1)


def test_bang_bang_transfer_above_the_bandwidth_is_slew_limited():
    # at 60 MHz the clock slews at half a step a UI (transition density 0.5) into a triangle,
    # whose fundamental is 8/pi^2 of its peak, so the transfer is proportional to Icp
    frequency, amplitude = 60e6, 0.1
    period_ui = 16e9 / frequency
    for icp in (25e-6, 50e-6):
        step = loop.loop_parameters({"icp_a": icp}).step_ui
        expected = 8 / math.pi ** 2 * (0.5 * step * period_ui / 4) / (amplitude / 2)
        found = abs(loop.jitter_transfer({"icp_a": icp}, [frequency], amplitude, 30000, 100000)[0])
        assert found == pytest.approx(expected, rel=0.1)


def peaked(peak_hz, peak_db=0.08, width_hz=6e6):
    calls = []

    def gain_db(frequencies, fine):
        calls.append((list(frequencies), fine))
        return [peak_db - ((frequency - peak_hz) / width_hz) ** 2 for frequency in frequencies]

    return gain_db, calls


@pytest.mark.parametrize("peak_hz, centre", [(23.4e6, 25e6), (21.6e6, 20e6)])
def test_peak_search_refines_about_the_coarse_maximum(peak_hz, centre):
    gain_db, calls = peaked(peak_hz)
    peak, at = model.peak_search(gain_db)
    assert calls[0] == (list(model.TRANSFER_COARSE_HZ), False)
    assert calls[1][1] is True and len(calls) == 2
    assert calls[1][0] == pytest.approx([centre + 1.25e6 * step for step in range(-4, 5)])
    assert at == pytest.approx(23.75e6 if peak_hz > 22.5e6 else 21.25e6)
    assert peak == pytest.approx(0.08 - ((at - peak_hz) / 6e6) ** 2)
    # the coarse grid alone would have read the peak low
    assert peak > max(gain_db(list(model.TRANSFER_COARSE_HZ), False))


@pytest.mark.parametrize("peak_hz", [47.3e6, 11.1e6])
def test_peak_search_widens_where_the_fine_maximum_is_on_an_edge(peak_hz):
    # a coarse grid that stops short of the peak, or a coarse maximum far from it
    coarse = (30e6, 35e6, 40e6) if peak_hz > 40e6 else (20e6, 25e6, 30e6)
    gain_db, calls = peaked(peak_hz)
    peak, at = model.peak_search(gain_db, coarse_hz=coarse)
    assert abs(at - peak_hz) <= 0.625e6 and len(calls) > 2
    assert peak == pytest.approx(0.08 - ((at - peak_hz) / 6e6) ** 2)


def test_peak_search_fails_where_the_gain_still_rises():
    with pytest.raises(ValueError, match="still rises"):
        model.peak_search(lambda frequencies, fine: [frequency / 1e9 for frequency in frequencies])


def test_peak_search_takes_only_the_fine_gains():
    def gain_db(frequencies, fine):
        # a coarse point that scatters high must not become the figure
        return [0.05 + (0.1 if not fine and frequency == 20e6 else 0.0) for frequency in frequencies]

    peak, at = model.peak_search(gain_db)
    assert peak == pytest.approx(0.05) and 15e6 <= at <= 25e6


def test_peak_search_at_the_low_end_keeps_positive_frequencies():
    gain_db, calls = peaked(0.5e6, peak_db=0.02)
    peak, at = model.peak_search(gain_db)
    assert all(frequency > 0 for frequency in calls[1][0]) and at == pytest.approx(1e6)
    assert peak == pytest.approx(0.02 - (0.5e6 / 6e6) ** 2)


@pytest.mark.parametrize("broken", ["coarse nan", "fine nan", "short"])
def test_peak_search_rejects_a_garbled_scan(broken):
    def gain_db(frequencies, fine):
        gains = [0.05] * len(frequencies)
        if broken == "coarse nan" and not fine or broken == "fine nan" and fine:
            gains[2] = float("nan")
        return gains[:-1] if broken == "short" else gains

    with pytest.raises(ValueError):
        model.peak_search(gain_db)


def test_jtran_peak_runs_the_fine_grid_longer(monkeypatch):
    lengths = {}

    def transfer(loop_params, frequencies, amplitude, measure_ui):
        assert amplitude == model.TRANSFER_AMPLITUDE_UIPP
        for frequency in frequencies:
            lengths[frequency] = measure_ui
        return np.array([10 ** ((0.09 - ((frequency - 24e6) / 6e6) ** 2) / 20) for frequency in frequencies])

    monkeypatch.setattr(model.phase_loop, "jitter_transfer", transfer)
    peak, at = model.jtran_peak({})
    assert at == pytest.approx(23.75e6)
    assert peak == pytest.approx(0.09 - (0.25e6 / 6e6) ** 2)
    assert lengths[22.5e6] == model.TRANSFER_FINE_UI and lengths[1e6] == model.TRANSFER_COARSE_UI
    assert model.TRANSFER_FINE_UI > model.TRANSFER_COARSE_UI


def test_loop_pulls_in_a_late_clock():
    trace = loop.simulate({}, 60000, start_ui=0.3)
    assert abs(trace.error_ui[-20000:].mean()) < 0.005
    assert trace.error_ui[200] < 0.3


def test_noiseless_first_order_dither():
    params = {**FIRST_ORDER, "latency_ui": 3}
    assert model.dither_uipp(params) == pytest.approx(7 * STEP_UI, rel=0.05)
    assert model.dither_uipp({**params, "latency_ui": 0}) == pytest.approx(STEP_UI, rel=0.05)


def test_largest_passing_finds_the_threshold():
    assert loop.largest_passing(lambda value: value <= 0.42, 1.5) == pytest.approx(0.42, abs=0.002)
    assert loop.largest_passing(lambda value: value <= 0.03, 1.5) == pytest.approx(0.03, abs=0.002)
    assert loop.largest_passing(lambda value: True, 1.5) == 1.5
    assert loop.largest_passing(lambda value: False, 1.5) is None


def test_jtol_of_an_open_loop_is_the_eye_left():
    # with no pump current the clock stands still, so the error equals the input jitter
    params = {"icp_a": 0.0, "eye_width_ui": 0.8, "eye_height_mv": 200, "offset_mv": 10}
    expected = 0.8 - 2 * 7.034 * 0.01 - 0.08
    assert model.jtol_10mhz_uipp(params) == pytest.approx(expected, abs=0.004)
    assert model.jtol_margin_ui(params, expected + 0.02) < 0 < model.jtol_margin_ui(params, expected - 0.02)


def test_jtol_is_zero_when_the_eye_cannot_hold_the_random_jitter():
    assert model.jtol_10mhz_uipp({"eye_width_ui": 0.12, "eye_height_mv": 100}) == 0.0


@pytest.mark.parametrize("params", [
    {"Icp": 50e-6},
    {"icp_a": float("nan")},
    {"icp_a": "50u"},
    {"latency_ui": 2.5},
    {"ci_f": 0.0},
    {"pattern": "prbs9"},
])
def test_garbled_loop_parameters_raise(params):
    with pytest.raises(ValueError):
        model.dither_uipp(params)


def test_jtol_needs_an_eye():
    with pytest.raises(ValueError):
        model.jtol_10mhz_uipp({})
    with pytest.raises(ValueError):
        model.jtol_10mhz_uipp({"eye_width_ui": float("nan"), "eye_height_mv": 120})


# command line

CASES = Path(__file__).parent / "cases"


def test_command_line_reads_a_pulse(capsys, monkeypatch):
    # short transfer runs, since only the printed names are checked here
    monkeypatch.setattr(model, "TRANSFER_COARSE_UI", 20000)
    monkeypatch.setattr(model, "TRANSFER_FINE_UI", 20000)
    model.main(["--pulse", str(CASES / "pulse_three_taps.txt"), "--samples-per-ui", "16"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["model_eye_height_mv"]) == pytest.approx(140, abs=0.01)
    assert set(printed) == {"model_eye_height_mv", "model_eye_width_ui", "jtran_peaking_db", "dither_uipp",
                            "jtol_10mhz_uipp"}


def test_command_line_rejects_a_garbled_pulse():
    with pytest.raises(ValueError):
        model.main(["--pulse", str(CASES / "pulse_garbled.txt"), "--samples-per-ui", "1"])
    with pytest.raises(ValueError):
        model.main(["--pulse", str(CASES / "pulse_three_taps.txt")])


# pulse from the front end's single-one run

def front_response(level, arrival_ui, amplitude=0.4, half_width_ui=1.0, stop_ui=None):
    stop_ui = stop_ui or blocks.PULSE_LEAD_UI + 1 + blocks.PULSE_TAIL_UI + 1
    time = blocks.PULSE_DELAY + np.arange(0, stop_ui * 64 + 1) * blocks.UI / 64
    edge = blocks.PULSE_DELAY + blocks.PULSE_LEAD_UI * blocks.UI
    distance = np.abs(time - edge - arrival_ui * blocks.UI) / blocks.UI
    return time, level + amplitude * np.clip(1 - distance / half_width_ui, 0, None)


def test_single_pulse_removes_the_quiet_level_and_keeps_the_edge():
    for level in (-0.29, 0.12):
        pulse, start = blocks.single_pulse(*front_response(level, 3.0))
        assert start == blocks.PULSE_LEAD_UI * blocks.SAMPLES_PER_UI
        assert pulse.max() == pytest.approx(0.4, abs=1e-9)
        assert pulse[:start].max() == pytest.approx(0.0, abs=1e-12)
        assert (np.argmax(pulse) - start) / blocks.SAMPLES_PER_UI == pytest.approx(3.0)


def test_single_pulse_sign_and_late_arrival():
    pulse, start = blocks.single_pulse(*front_response(0.0, 5.5, amplitude=-0.2))
    assert pulse.min() == pytest.approx(-0.2, abs=1e-9)
    assert (np.argmin(pulse) - start) / blocks.SAMPLES_PER_UI == pytest.approx(5.5)


def test_single_pulse_rejects_bad_responses():
    time, data = front_response(-0.29, 3.0)
    garbled = data.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        blocks.single_pulse(time, garbled)
    with pytest.raises(ValueError):
        blocks.single_pulse(time[::-1], data)
    with pytest.raises(ValueError):
        blocks.single_pulse(*front_response(-0.29, 3.0, stop_ui=10))
    with pytest.raises(ValueError):
        blocks.single_pulse(time, data[:-1])
    with pytest.raises(ValueError):
        blocks.single_pulse([], [])


# operating-point way of the ring decks

class WayContext:
    def __init__(self, corner, working):
        self.corner = corner
        self.working = working
        self.tried = []

    def run(self, name, body):
        way = body.split("\n")[0]
        self.tried.append(way)
        if way not in self.working:
            raise blocks.spice.SimulationError(f"{name}: {way} failed")
        return {}, way


def test_ring_run_puts_ways_that_worked_first(monkeypatch):
    monkeypatch.setattr(blocks, "ring_ways_found", {})
    newton, pure = blocks.RING_WAYS[0], blocks.RING_WAYS[1]
    context = WayContext("tt", {pure})
    assert blocks.ring_run(context, "first", "{optran}\nbody")[1] == pure
    assert context.tried == [newton, pure]
    context.tried = []
    assert blocks.ring_run(context, "second", "{optran}\nbody")[1] == pure
    assert context.tried == [pure]


def test_ring_run_keeps_the_cheaper_way_ahead_of_a_costly_fallback(monkeypatch):
    newton, costly = blocks.RING_WAYS[0], blocks.RING_WAYS[-1]
    monkeypatch.setattr(blocks, "ring_ways_found", {"tt": {newton, costly}})
    context = WayContext("tt", {costly})
    assert blocks.ring_run(context, "fallback", "{optran}\nbody")[1] == costly
    assert context.tried == [newton, costly]
    context = WayContext("tt", {newton, costly})
    assert blocks.ring_run(context, "cheap", "{optran}\nbody")[1] == newton
    assert context.tried == [newton]


def test_ring_run_fails_when_no_way_works(monkeypatch):
    monkeypatch.setattr(blocks, "ring_ways_found", {})
    context = WayContext("tt", set())
    with pytest.raises(blocks.spice.SimulationError):
        blocks.ring_run(context, "none", "{optran}\nbody")
    assert context.tried == list(blocks.RING_WAYS)


# vco coverage

BANDS = [(0, 5.9e9, 6.8e9), (1, 6.6e9, 7.5e9), (2, 7.4e9, 8.3e9), (3, 8.2e9, 9.1e9)]


def test_vco_range_joins_the_bands_around_8ghz():
    assert blocks.vco_range(BANDS) == (5.9e9, 9.1e9)
    # a band read with its ends swapped still counts from its lower end
    assert blocks.vco_range([(0, 6.8e9, 5.9e9), *BANDS[1:]]) == (5.9e9, 9.1e9)
    assert blocks.vco_range([BANDS[0], (1, 7.0e9, 7.5e9), *BANDS[2:]]) == (7.0e9, 9.1e9)


def test_lock_point_takes_the_band_centred_nearest_8ghz_in_either_order():
    # bands 2 and 3 both hold 8 GHz; band 3 (7.9 to 8.3 GHz) is centred nearer
    bands = [(1, 7.0e9, 7.6e9), (2, 7.4e9, 8.2e9), (3, 7.9e9, 8.3e9)]
    for order in (bands, bands[::-1]):
        code, low, high, vf = blocks.lock_point(order, 1.6)
        assert (code, low, high) == (3, 7.9e9, 8.3e9)
        # 8 GHz is a quarter of the way up band 3's 0.4 V of travel
        assert vf == pytest.approx(1.6 - 0.2 + 0.1)


def test_lock_point_without_8ghz_fails():
    with pytest.raises(blocks.spice.SimulationError):
        blocks.lock_point(BANDS[:2], 1.6)


@pytest.mark.parametrize("bands", [BANDS[:2], [BANDS[0], BANDS[1], (2, 8.05e9, 8.9e9)],
                                   [*BANDS[:2], (2, float("nan"), 8.3e9), BANDS[3]], []])
def test_vco_range_without_8ghz_fails(bands):
    with pytest.raises(blocks.spice.SimulationError, match="VCO coverage"):
        blocks.vco_range(bands)


def test_model_bench_fails_where_no_band_holds_8ghz(monkeypatch):
    monkeypatch.setattr(blocks, "operating_vterm", lambda context: (1.9, 1.6, 0.56))
    monkeypatch.setattr(blocks, "vco_bands", lambda context, vctl: BANDS[:2])
    with pytest.raises(blocks.spice.SimulationError, match="no band covers 8 GHz"):
        blocks.model_bench(None)


def stand_in_values(tmp_path, name, stand_ins, deck):
    """The values that a bench deck prints when run on stand-in subcircuits in ngspice."""
    body = f"* {name} stand-ins\n" + stand_ins + deck + ".end\n"
    return blocks.spice.values(blocks.spice.run(body, tmp_path, name=name))


# loop filter of the pump leaf

STAND_INS = """
.subckt bias nbias vctl vcc vdd vss
rn nbias vss 10k
rc vctl vss 10k
.ends
.subckt pump upp upn dnp dnn en vp vi vctl nbias vcc vdd vss
rp vp vctl 1.2k
cp vp vctl 0.7p
ci vi vctl 20p
rleak vi vss 1meg
.ends
.param vcc=2.5 vdd=1.2
"""


def test_loop_filter_reads_known_parts(tmp_path):
    found = blocks.filter_values(stand_in_values(tmp_path, "filter", STAND_INS, blocks.loop_filter_deck(1.6)))
    assert found["rp_ohm"] == pytest.approx(1200, rel=1e-3)
    assert found["cp_f"] == pytest.approx(0.7e-12, rel=1e-3)
    assert found["ci_f"] == pytest.approx(20e-12, rel=1e-3)


@pytest.mark.parametrize("values", [{"rp_ohm": -1000.0, "cp_pf": 0.5, "ci_pf": 30.0},
                                    {"rp_ohm": 1000.0, "cp_pf": 0.0, "ci_pf": 30.0},
                                    {"rp_ohm": 1000.0, "cp_pf": 0.5, "ci_pf": float("nan")}])
def test_loop_filter_rejects_impossible_parts(values):
    with pytest.raises(blocks.spice.SimulationError):
        blocks.filter_values(values)


def test_loop_filter_needs_every_part():
    with pytest.raises(KeyError):
        blocks.filter_values({"rp_ohm": 1000.0, "cp_pf": 0.5})


# acquisition from both band edges

def results(tmp_path, lines):
    path = tmp_path / "results.jsonl"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_acquisition_takes_the_worse_edge_and_its_end_state():
    found = model_acquisition.parse(CASES / "model_acquisition.jsonl")
    figures = model_acquisition.figures(found)
    assert figures["acquisition_us"] == pytest.approx(17.87)
    assert figures["acquisition_from_bottom_us"] == pytest.approx(17.65)
    assert (figures["start_band"], figures["start_vf_v"], figures["start_vi_v"]) == (3, 1.4102, 1.6731)


def test_acquisition_worse_edge_in_either_order():
    found = model_acquisition.parse(CASES / "model_acquisition.jsonl")
    found["from_bottom"]["lock_us"], found["from_top"]["lock_us"] = 21.8, 16.7
    figures = model_acquisition.figures(found)
    assert figures["acquisition_us"] == pytest.approx(21.8)
    assert (figures["start_band"], figures["start_vf_v"]) == (2, 1.5349)


def test_acquisition_without_lock_prints_no_time(tmp_path):
    lines = (CASES / "model_acquisition.jsonl").read_text().splitlines()
    lines[2] = lines[2].replace('"lock_us": 17.87', '"lock_us": null').replace('"passed": true', '"passed": false')
    figures = model_acquisition.figures(model_acquisition.parse(results(tmp_path, lines)))
    assert "acquisition_us" not in figures and "start_band" not in figures
    assert figures["acquisition_from_top_locked"] == 0 and figures["acquisition_from_bottom_locked"] == 1


@pytest.mark.parametrize("line, lost", [(0, "from_bottom"), (2, "from_top")])
def test_acquisition_with_a_lost_lock_prints_no_time(tmp_path, line, lost):
    # each run declared lock and then lost it in the hold cycles, so it keeps its lock time but did not pass
    lines = (CASES / "model_acquisition.jsonl").read_text().splitlines()
    lines[line] = lines[line].replace('"passed": true', '"passed": false').replace('"outcome": "lock"',
                                                                                 '"outcome": "lock lost"')
    found = model_acquisition.parse(results(tmp_path, lines))
    assert found[lost]["lock_us"] is not None and not found[lost]["passed"]
    figures = model_acquisition.figures(found)
    kept = "from_top" if lost == "from_bottom" else "from_bottom"
    assert "acquisition_us" not in figures and "start_band" not in figures
    assert f"acquisition_{lost}_us" not in figures and f"acquisition_{kept}_us" in figures
    assert figures[f"acquisition_{lost}_locked"] == 0 and figures[f"acquisition_{kept}_locked"] == 1


@pytest.mark.parametrize("change", ["drop end", "drop case", "garble", "repeat", "nan vf", "text us", "missing"])
def test_acquisition_rejects_garbled_results(tmp_path, change):
    lines = (CASES / "model_acquisition.jsonl").read_text().splitlines()
    if change == "drop end":
        del lines[3]
    elif change == "drop case":
        del lines[0]
    elif change == "garble":
        lines[1] = lines[1][:20]
    elif change == "repeat":
        lines.append(lines[0])
    elif change == "nan vf":
        lines[1] = lines[1].replace('"vf": 1.5349', '"vf": NaN')
    elif change == "text us":
        lines[0] = lines[0].replace('"lock_us": 17.65', '"lock_us": "17.65"')
    path = tmp_path / "absent.jsonl" if change == "missing" else results(tmp_path, lines)
    with pytest.raises(model_acquisition.AcquisitionError):
        model_acquisition.parse(path)


class CurveContext:
    corner = "slow_cold"
    vcc = 2.375
    params = {"temp": -40}


def test_acquisition_curves_carry_the_runs_own_figures(tmp_path):
    from waira.acquisition import load_curves

    measured = json.loads((blocks.curves.DATA / "curves_slow_cold.json").read_text())["measured"]
    figures = dict(measured, band3_high_ghz=9.5)
    parts = {"rp_ohm": 1077.0, "cp_f": 0.577e-12, "ci_f": 33.05e-12}
    pump = {"if_up_ua": 17.0, "if_dn_ua": 19.0, "if_ua": 18.0, "cf_pf": 11.5}
    preset = {"wired": False, "level_v": 1.34, "low_ua": 7.6, "high_ua": -14.2}
    table = blocks.acquisition_curves(CurveContext(), figures, 1.4425, parts, pump, (5, -20.0), preset)
    path = tmp_path / "curves.json"
    path.write_text(json.dumps(table))
    curves = load_curves(path)
    assert (curves.rp_ohm, curves.cp_f, curves.ci_f) == (1077.0, 0.577e-12, 33.05e-12)
    assert (curves.if_a, curves.cf_f) == pytest.approx((18e-6, 11.5e-12))
    assert curves.drift_per_k == pytest.approx((-20e-6,) * 8)
    assert "band 5" in table["sources"]["drift_ppm_per_k"]
    assert (curves.vctl_v, curves.vf_low_v, curves.vf_high_v) == (1.4425, 1.4425 - 0.2, 1.4425 + 0.2)
    assert curves.high_hz[3] == 9.5e9 and curves.kp_hz_per_v == pytest.approx(measured["kp_ghz_per_v"] * 1e9)
    assert curves.vf_low_v <= curves.search_level_v <= curves.vf_high_v
    assert curves.preset.wired is False
    assert (curves.preset.level_v, curves.preset.low_a, curves.preset.high_a) == pytest.approx((1.34, 7.6e-6, -14.2e-6))
    del figures["ki_mhz_per_v"]
    with pytest.raises(KeyError):
        blocks.acquisition_curves(CurveContext(), figures, 1.4425, parts, pump, (5, -20.0), preset)


def test_search_level_follows_the_measured_drift():
    measured = json.loads((blocks.curves.DATA / "curves_tt.json").read_text())["measured"]
    parts = {"rp_ohm": 1000.0, "cp_f": 0.5e-12, "ci_f": 30e-12}
    pump = {"if_up_ua": 20.0, "if_dn_ua": 20.0, "if_ua": 20.0, "cf_pf": 10.0}
    preset = {"wired": True, "level_v": 1.49, "low_ua": 7.7, "high_ua": -19.9}
    levels = [blocks.acquisition_curves(CurveContext(), measured, 1.6, parts, pump, (2, drift), preset)["derived"]
              for drift in (0.0, 10.0, -20.0)]
    assert [level["search_drift_v"] for level in levels] == pytest.approx(
        [0.0, levels[1]["search_drift_v"], 2 * levels[1]["search_drift_v"]])
    assert levels[1]["search_drift_v"] > 0


# drift and the frequency pump

def test_drift_per_kelvin_from_both_ends():
    expected = 1e6 * math.log(1.01) / 165
    assert blocks.drift_per_k({-40.0: 8.0e9, 125.0: 8.08e9}) == pytest.approx(expected)
    assert blocks.drift_per_k({125.0: 8.08e9, -40.0: 8.0e9}) == pytest.approx(expected)
    assert blocks.drift_per_k({-40.0: 8.08e9, 125.0: 8.0e9}) == pytest.approx(-1e6 * math.log(1.01) / 165)


@pytest.mark.parametrize("found", [{-40.0: 8e9}, {-40.0: 8e9, 125.0: float("nan")}, {-40.0: 0.0, 125.0: 8e9}])
def test_drift_without_two_good_ends_fails(found):
    with pytest.raises(blocks.spice.SimulationError):
        blocks.drift_per_k(found)


@pytest.mark.parametrize("text, passes", [
    ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n" * 2, True),
    ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 27.000000 and TNOM"
     " = 27.000000\n", False),
    ("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", False),
    ("no analysis\n", False)])
def test_ring_runs_at_the_temperature_asked(tmp_path, text, passes):
    log = tmp_path / "ring.log"
    log.write_text(text)
    if passes:
        blocks.check_temperature(log, -40.0)
    else:
        with pytest.raises(blocks.spice.SimulationError):
            blocks.check_temperature(log, -40.0)


def test_ring_run_at_a_hot_temperature_tries_the_fine_way_second(monkeypatch):
    monkeypatch.setattr(blocks, "ring_ways_found", {})
    hot = blocks.HOT_WAYS[0]
    context = WayContext("tt", {hot})
    assert blocks.ring_run(context, "hot", "{optran}\nbody", 125.0)[1] == hot
    assert context.tried == [blocks.NEWTON_WAY, hot]
    assert blocks.ring_ways_found == {("tt", 125.0): {hot}}


FD_PUMP_STAND_IN = """
.subckt bias nbias vctl vcc vdd vss
rn nbias vss 10k
rc vctl vss 10k
.ends
.subckt fd_pump upp upn dnp dnn en trim_up trim_dn vf vctl nbias vcc vdd vss vf_preset
bup vcc vf i = 19e-6 * u(v(upp) - v(upn))
bdn vf vss i = 21e-6 * u(v(dnp) - v(dnn))
cf vf vctl 12p
.ends
.param vcc=2.5 vdd=1.2
"""


class StandInContext:
    """Runs a bench body on stand-in subcircuits in ngspice, as the model bench's context runs it on the cells."""

    def __init__(self, tmp_path, stand_ins):
        self.tmp_path, self.stand_ins = tmp_path, stand_ins

    def run(self, name, body, wanted=()):
        log = blocks.spice.run(f"* {name} stand-ins\n" + self.stand_ins + body + ".end\n", self.tmp_path, name=name)
        return blocks.spice.values(log, wanted), self.tmp_path


def test_operating_point_reads_vterm_vctl_and_nbias(tmp_path):
    # stand-ins: nbias at 0.4 vdd, vctl at 0.6 vcc, vterm at 0.76 vcc, and a ctle that loads nothing
    cells = """.subckt bias nbias vctl vcc vdd vss
rt vdd nbias 30k
rb nbias vss 20k
rct vcc vctl 20k
rcb vctl vss 30k
.ends
.subckt rx_input rxp rxn vterm vcc vss
rvt vcc vterm 24k
rvb vterm vss 76k
rp rxp vterm 50
rn rxn vterm 50
.ends
.subckt ctle inp inn outp outn nbias vcc vss
rop outp vcc 1k
ron outn vcc 1k
.ends
.param vcc=2.5 vdd=1.2
"""
    found = blocks.operating_vterm(StandInContext(tmp_path, cells))
    assert found == pytest.approx((1.9, 1.5, 0.48), rel=1e-4)
    with pytest.raises(blocks.spice.SimulationError):
        blocks.operating_vterm(StandInContext(tmp_path, cells.replace("nbias vctl vcc vdd", "nb vctl vcc vdd")))


def test_fd_pump_decks_hold_nbias_at_the_level_given():
    for deck in (blocks.fd_pump_deck(1.6, 0.563), blocks.fd_preset_deck(1.6, 0.563)):
        assert "vnbias nbias 0 0.563000" in deck
        assert "xbias" not in deck


def test_frequency_pump_reads_known_parts(tmp_path):
    found = blocks.frequency_pump_values(stand_in_values(tmp_path, "fd_pump", FD_PUMP_STAND_IN,
                                                        blocks.fd_pump_deck(1.6, 0.6)))
    assert (found["if_up_ua"], found["if_dn_ua"]) == pytest.approx((19.0, 21.0), rel=1e-3)
    assert found["if_ua"] == pytest.approx(20.0, rel=1e-3)
    assert found["cf_pf"] == pytest.approx(12.0, rel=1e-3)


@pytest.mark.parametrize("values", [{"if_up_ua": -19.0, "if_dn_ua": 21.0, "cf_pf": 10.0},
                                    {"if_up_ua": 19.0, "if_dn_ua": 0.0, "cf_pf": 10.0},
                                    {"if_up_ua": 19.0, "if_dn_ua": 21.0, "cf_pf": float("nan")}])
def test_frequency_pump_rejects_impossible_parts(values):
    with pytest.raises(blocks.spice.SimulationError):
        blocks.frequency_pump_values(values)


def test_frequency_pump_needs_every_part():
    with pytest.raises(KeyError):
        blocks.frequency_pump_values({"if_up_ua": 19.0, "if_dn_ua": 21.0})


class FrontContext:
    def __init__(self, corner):
        self.corner = corner
        self.newton_first = None

    def step_limit(self, chosen):
        return chosen

    def run_searching(self, name, body, newton_first=False):
        self.newton_first = newton_first
        raise blocks.spice.SimulationError("stub")


@pytest.mark.parametrize("corner, found, newton_first", [
    ("tt", {"tt": {blocks.NEWTON_WAY}}, False), ("fast", {"fast": {blocks.NEWTON_WAY}}, True),
    ("fast", {}, True), ("slow", {"slow": {blocks.RING_PURE_WAY}}, False)])
def test_front_end_first_way(monkeypatch, corner, found, newton_first):
    monkeypatch.setattr(blocks, "ring_ways_found", found)
    context = FrontContext(corner)
    with pytest.raises(blocks.spice.SimulationError):
        blocks.front_end(context, "", 1.0, "pulse")
    assert context.newton_first is newton_first


# the frequency pump's preset

# the bias stand-in of the fd_pump tests, then a preset of known conductance and level
FD_PRESET_STAND_IN = FD_PUMP_STAND_IN.split(".subckt fd_pump")[0] + """.subckt fd_pump upp upn dnp dnn en trim_up trim_dn vf vctl nbias vcc vdd vss vf_preset
bpre vcc vf i = v(vf_preset) > 0.6 ? (v(vf) < v(vctl) - 0.15 ? 50e-6 * (v(vctl) - 0.15 - v(vf)) : -100e-6 * (v(vf) - v(vctl) + 0.15)) : 0
bdn vf vss i = 5e-6 * u(v(dnp) - v(dnn))
cf vf vctl 10p
* the nodes that the deck's hints name
rs up_src vss 1meg
rn gate_on gate_off 1meg
rt gate_top vss 1meg
.ends
.param vcc=2.5 vdd=1.2
"""


def test_fd_preset_reads_a_known_preset(tmp_path):
    values = stand_in_values(tmp_path, "fd_preset", FD_PRESET_STAND_IN, blocks.fd_preset_deck(1.6, 0.6))
    found = blocks.preset_values(values, 1.6, True)
    # 50 uS below the level and 100 uS above it, a level 0.15 V under vctl, and no dn pulse
    assert found["low_ua"] == pytest.approx(2.5, rel=1e-3)
    assert found["high_ua"] == pytest.approx(-35.0, rel=1e-3)
    assert found["level_v"] == pytest.approx(1.45, abs=1e-4)
    assert found["wired"] is True


@pytest.mark.parametrize("change", [{"preset_low_ua": -2.5}, {"preset_high_ua": 35.0},
                                    {"preset_level_v": 1.85, "preset_early_v": 1.85},
                                    {"preset_level_v": float("nan")}, {"preset_early_v": 1.4503}])
def test_fd_preset_rejects_an_impossible_or_unsettled_preset(change):
    values = {"preset_low_ua": 2.5, "preset_high_ua": -35.0, "preset_level_v": 1.45, "preset_early_v": 1.45}
    blocks.preset_values(values, 1.6, True)
    with pytest.raises(blocks.spice.SimulationError):
        blocks.preset_values({**values, **change}, 1.6, True)


@pytest.mark.parametrize("missing", ["preset_low_ua", "preset_high_ua", "preset_level_v", "preset_early_v"])
def test_fd_preset_needs_every_figure(missing):
    values = {"preset_low_ua": 2.5, "preset_high_ua": -35.0, "preset_level_v": 1.45, "preset_early_v": 1.45}
    del values[missing]
    with pytest.raises(KeyError):
        blocks.preset_values(values, 1.6, True)


LANE_LEVELS = """
.subckt fd_pump upp upn dnp dnn en trim_up trim_dn vf vctl nbias vcc vdd vss vf_preset
r1 vf vss 1k
.ends
.subckt cdr fd_en vf_preset vf vctl nbias vcc_fd vdd vss
xfdp 0 0 0 0 fd_en 0 0 vf vctl nbias vcc_fd vdd vss {pin} fd_pump
.ends
.subckt lane fd_en vf_preset vf vcc_fd vdd_bias vss
xbias nbias vctl vcc_fd vdd_bias vss bias
xcdr fd_en vf_preset vf vctl nbias vcc_fd vdd_bias vss cdr
.ends
"""


@pytest.mark.parametrize("pin, wired", [("vf_preset", True), ("vss", False), ("vdd", False), ("fd_en", True),
                                        ("nbias", False)])
def test_preset_is_wired_only_from_a_lane_port_other_than_a_supply(pin, wired):
    assert blocks.preset_wired(LANE_LEVELS.format(pin=pin)) is wired


def test_preset_wiring_needs_exactly_one_fd_pump():
    text = LANE_LEVELS.format(pin="vf_preset")
    with pytest.raises(blocks.spice.SimulationError):
        blocks.preset_wired(text.replace("xcdr fd_en", "xcdr2 fd_en vf_preset vf vctl nbias vcc_fd vdd_bias vss cdr\nxcdr fd_en"))
    with pytest.raises(blocks.spice.SimulationError):
        blocks.preset_wired(text.replace("{pin} fd_pump\n".format(pin="vf_preset"), "vf_preset other\n"))
    with pytest.raises(ValueError):
        blocks.preset_wired(text.replace(".subckt fd_pump ", ".subckt fd_pump_old "))
