import json
import math
import shutil
from pathlib import Path

import pytest

from waira import curves as curve_tables
from waira.acquisition import (JOHNSON_CYCLE, JOHNSON_NEXT, PRESCALE, Controls, Counter, CurveError, Plant,
                               load_curves)

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "slow", "slow_cold", "fast")
CYCLES_PER_US = 125


def run(plant, controls, cycles):
    ports = []
    for _ in range(cycles):
        ports.append(plant.cycle(controls))
    return ports


def transitions_per_bit(ports):
    bits = [(word >> index) & 1 for port in ports for word in port.words for index in range(64)]
    return sum(a != b for a, b in zip(bits, bits[1:])) / (len(bits) - 1)


def frozen(corner):
    # mechanics run on frozen curves, so that their figures stay put when the product's curves change
    return load_curves(CASES / f"curves_frozen_{corner}.json")


def locked_plant(corner, band, frequency_hz=8e9, **options):
    curves = frozen(corner)
    return curves, Plant(curves, band=band, vf=curves.vf_for(band, frequency_hz), **options)


# curve files

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_curves_load(corner):
    curves = load_curves(corner)
    table = json.loads((curve_tables.DATA / f"curves_{corner}.json").read_text())
    assert curve_tables.COMMAND in table["generated"]
    assert curves.corner == corner
    assert all(low < high for low, high in zip(curves.low_hz, curves.high_hz))
    assert curves.vf_low_v < curves.search_level_v < curves.vf_high_v
    assert any(low <= 8e9 <= high for low, high in zip(curves.low_hz, curves.high_hz))


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_frozen_curves_say_so(corner):
    table = json.loads((CASES / f"curves_frozen_{corner}.json").read_text())
    assert table["generated"].startswith("frozen test input")
    assert table["corner"] == corner


def test_frozen_fast_curves_reach_twice_the_rate():
    # the twice_rate logic case needs a VCO that the frequency loop can pull to 16 GHz
    curves = frozen("fast")
    assert curves.low_hz[7] < 16e9 < curves.high_hz[7]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("ramp_k", [165.0, -165.0])
def test_search_band_holds_8ghz_over_the_full_range(corner, ramp_k):
    # the product's search band, at 8 GHz, drifts over -40 to 125 C and vf must still reach 8 GHz
    band = json.loads((curve_tables.DATA / f"curves_{corner}.json").read_text())["derived"]["search_band"]
    curves = load_curves(corner)
    plant = Plant(curves, band=band, vf=curves.vf_for(band, 8e9), no_data=True,
                  temperature_ramp_k_per_us=ramp_k / 4, ramp_limit_k=abs(ramp_k))
    run(plant, Controls(band=band), 5 * CYCLES_PER_US)
    state = plant.state()
    assert state["temperature_k"] == pytest.approx(ramp_k)
    needed = curves.vf_for(band, 8e9 * 8e9 / (state["vco_ghz"] * 1e9))
    assert curves.vf_low_v < needed < curves.vf_high_v


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(CurveError, match="no curve file"):
        load_curves(tmp_path / "curves_tt.json")
    with pytest.raises(CurveError, match="no curve file"):
        load_curves("nokit")


@pytest.mark.parametrize("name", ["curves_garbled.json", "curves_no_if.json", "curves_truncated.json"])
def test_garbled_curve_file_fails(name):
    with pytest.raises(CurveError):
        load_curves(CASES / name)


def test_curve_file_without_generated_key_fails(tmp_path):
    table = json.loads((curve_tables.DATA / "curves_tt.json").read_text())
    del table["generated"]
    path = tmp_path / "curves_hand.json"
    path.write_text(json.dumps(table))
    with pytest.raises(CurveError, match="generated"):
        load_curves(path)


def test_log_figures_are_read():
    figures = curve_tables.read_log(CASES / "model_log_vctl.log")
    assert figures["band3_low_ghz"] == pytest.approx(8.1)
    assert figures["icp_dn_ua"] == 48
    assert figures["vctl_v"] == pytest.approx(1.4425)


def test_log_without_vctl_fails():
    # a log from before the model bench printed vctl
    with pytest.raises(curve_tables.CurveError, match="vctl_v"):
        curve_tables.read_log(CASES / "model_log.log")


@pytest.mark.parametrize("name", ["model_log_no_kp.log", "model_log_garbled.log", "model_log_absent.log"])
def test_broken_log_fails(name):
    with pytest.raises(curve_tables.CurveError):
        curve_tables.read_log(CASES / name)


def test_drift_from_two_temperatures():
    cold = curve_tables.read_log(CASES / "model_log_vctl.log")
    hot = {key: value / 2 if key.startswith("band") else value for key, value in cold.items()}
    drift = curve_tables.drift_ppm_per_k(hot, cold, 125.0, 25.0)
    assert drift == pytest.approx([1e6 * math.log(0.5) / 100] * 8)
    with pytest.raises(curve_tables.CurveError):
        curve_tables.drift_ppm_per_k(hot, cold, 25.0, 125.0)


def test_search_level_adds_drift_and_keeps_a_band_step():
    lows = [6.0 + 0.7 * code for code in range(8)]
    highs = [7.0 + 0.7 * code for code in range(8)]
    kf = [2.5] * 8
    small = curve_tables.search_level(lows, highs, kf, [-100.0] * 8, 1.6, 0.2, 165.0)
    assert small["search_band"] == 2
    assert small["band_step_v"] == pytest.approx(0.28)
    assert small["search_level_v"] == pytest.approx(1.4 + 100e-6 * 8 * 165 / 2.5)
    large = curve_tables.search_level(lows, highs, kf, [-1000.0] * 8, 1.6, 0.2, 165.0)
    assert large["search_level_v"] == pytest.approx(1.4 + 0.4 - 0.28)


def test_generator_writes_loadable_files(tmp_path):
    logs = tmp_path / "logs"
    for corner in CORNERS:
        (logs / corner).mkdir(parents=True)
        shutil.copy(CASES / "model_log_vctl.log", logs / corner / "command.log")
    assert curve_tables.main(["--logs", str(logs), "--out", str(tmp_path / "out")]) == 0
    curves = load_curves(tmp_path / "out/curves_slow.json")
    assert curves.low_hz[3] == pytest.approx(8.1e9)
    assert curves.drift_per_k == pytest.approx((0.0,) * 8)
    # vctl is the logged 1.4425 V, not 0.64 vcc (1.52 V at slow)
    assert curves.vctl_v == pytest.approx(1.4425)
    assert (curves.vf_low_v, curves.vf_high_v) == pytest.approx((1.2425, 1.6425))
    assert curves.search_level_v == pytest.approx(1.2425)
    table = json.loads((tmp_path / "out/curves_slow.json").read_text())
    assert table["measured"]["vctl_v"] == table["derived"]["vctl_v"] == pytest.approx(1.4425)
    assert "vctl_per_vcc" not in table["typed"]
    assert f"--logs {logs}'" in table["generated"]
    tt_log = logs / "tt/command.log"
    tt_log.write_text(tt_log.read_text().replace("vctl_v = 1.4425", "vctl_v = 3.2"))
    assert curve_tables.main(["--logs", str(logs), "--out", str(tmp_path / "high"), "--corner", "tt"]) == 1
    (logs / "slow_cold/command.log").unlink()
    assert curve_tables.main(["--logs", str(logs), "--out", str(tmp_path / "again")]) == 1


# event counts

def test_johnson_cycle_changes_one_bit_an_event():
    for position, code in enumerate(JOHNSON_CYCLE):
        following = JOHNSON_NEXT[code]
        assert following == JOHNSON_CYCLE[(position + 1) % 8]
        assert bin(code ^ following).count("1") == 1
    assert JOHNSON_CYCLE[:3] == (0b0000, 0b0001, 0b0011)


@pytest.mark.parametrize("code", sorted(set(range(16)) - set(JOHNSON_CYCLE)))
def test_stray_start_returns_to_the_cycle(code):
    counter = Counter(coarse=code, fine=code)
    for _ in range(5):
        counter.add(1)
        if counter.fine in JOHNSON_CYCLE:
            break
    assert counter.fine in JOHNSON_CYCLE
    for _ in range(8):
        counter.add(1)
        assert counter.fine in JOHNSON_CYCLE
    counter.add(PRESCALE * 5)
    assert counter.coarse in JOHNSON_CYCLE


def test_coarse_count_moves_once_every_32_events():
    counter = Counter()
    counter.add(PRESCALE - 1)
    assert counter.coarse == JOHNSON_CYCLE[0]
    assert counter.fine == JOHNSON_CYCLE[(PRESCALE - 1) % 8]
    counter.add(1)
    assert counter.coarse == JOHNSON_CYCLE[1]
    counter.add(2 * PRESCALE + 3)
    assert counter.coarse == JOHNSON_CYCLE[3]
    assert counter.fine == JOHNSON_CYCLE[3]


def test_start_outside_the_travel_fails():
    # a frequency that the band cannot reach would otherwise run at the end of the band
    curves = frozen("tt")
    with pytest.raises(ValueError, match="travel"):
        Plant(curves, band=2, vf=curves.vf_for(2, 9e9))
    with pytest.raises(ValueError, match="travel"):
        Plant(curves, band=2, vf=curves.vf_low_v - 0.001)
    with pytest.raises(ValueError, match="vi"):
        Plant(curves, band=2, vi=curves.vctl_v + curves.vi_swing_v + 0.001)
    Plant(curves, band=2, vf=curves.vf_high_v, vi=curves.vctl_v - curves.vi_swing_v)


def test_start_codes_reach_the_ports():
    curves = frozen("tt")
    plant = Plant(curves, band=2, no_data=True, count_start=(2, 5, 9, 0b1000))
    ports = plant.cycle(Controls(band=2))
    assert (ports.fd_up_c, ports.fd_dn_c, ports.fd_up_f, ports.fd_dn_f) == (2, 5, 9, 0b1000)
    with pytest.raises(ValueError):
        Plant(curves, count_start=(16, 0, 0, 0))


# detector

@pytest.mark.parametrize("offset_hz", [10e6, -10e6])
def test_offset_vco_gives_net_events_at_the_hand_rate(offset_hz):
    # the data phase moves 2 UI a us for each MHz, and Y changes twice a UI
    _, plant = locked_plant("tt", 2, 8e9 + offset_hz, seed=3)
    run(plant, Controls(band=2), 2 * CYCLES_PER_US)
    state = plant.state()
    net_dn = state["events_dn"] - state["events_up"]
    expected = 4 * offset_hz / 1e6 * state["time_us"]
    assert net_dn / expected == pytest.approx(1, abs=0.05)


def test_detector_sign_turns_over_beyond_half_the_rate_error():
    # e = 2 f / 16 GHz - 1; the sign holds for |e| < 0.5 only
    _, near = locked_plant("fast", 2, 9.9e9, seed=8)
    _, alias = locked_plant("fast", 5, 13.2e9, seed=8)
    run(near, Controls(band=2), 200)
    run(alias, Controls(band=5), 200)
    assert near.events_dn > 1.5 * near.events_up
    assert alias.events_up > 1.1 * alias.events_dn


@pytest.mark.parametrize("seed", [1, 2])
def test_jitter_events_in_lock_cancel(seed):
    _, plant = locked_plant("slow", 6, eye_ui=0.55, phase_start_ui=0.0, seed=seed)
    windows = []
    for _ in range(3):
        run(plant, Controls(band=6, pd_en=1), 4 * CYCLES_PER_US)
        windows.append((plant.events_up, plant.events_dn))
    assert plant.events_up + plant.events_dn > 20
    assert all(abs(up - dn) <= 2 for up, dn in windows)
    assert plant.state()["slips"] == 0


@pytest.mark.parametrize("seed", [1, 2])
def test_direction_from_the_returning_edge_leaves_a_net_count(seed):
    _, plant = locked_plant("slow", 6, eye_ui=0.55, phase_start_ui=0.0, seed=seed, direction_rule="returning")
    windows = []
    for _ in range(3):
        run(plant, Controls(band=6, pd_en=1), 4 * CYCLES_PER_US)
        windows.append(plant.events_up - plant.events_dn)
    assert max(abs(net) for net in windows) > 2
    assert plant.state()["slips"] == 0


def test_frequency_loop_pulls_in_from_both_sides():
    for start_hz in (7.9e9, 8.1e9):
        _, plant = locked_plant("tt", 2, start_hz, seed=4)
        run(plant, Controls(band=2, fd_en=1, pd_en=1), 3 * CYCLES_PER_US)
        assert plant.state()["vco_ghz"] == pytest.approx(8.0, abs=0.006)


def test_phase_loop_locks_after_a_time_with_pd_en_low():
    _, plant = locked_plant("tt", 2, 8.002e9, seed=7)
    run(plant, Controls(band=2), CYCLES_PER_US)
    run(plant, Controls(band=2, pd_en=1), CYCLES_PER_US)
    slips = plant.state()["slips"]
    run(plant, Controls(band=2, pd_en=1), 2 * CYCLES_PER_US)
    assert plant.state()["slips"] == slips
    assert abs(plant.state()["phase_ui"]) < 0.05


def test_held_vf_and_clamped_vi_keep_an_8mhz_residual():
    curves, plant = locked_plant("tt", 2, 8.008e9, seed=5, hold_vf=True, clamp_vi=True, phase_start_ui=0.0)
    run(plant, Controls(band=2, fd_en=1, pd_en=1), 4 * CYCLES_PER_US)
    state = plant.state()
    assert state["vf"] == pytest.approx(curves.vf_for(2, 8.008e9))
    assert state["vi"] == pytest.approx(curves.vctl_v)
    assert abs(state["slips"]) >= 10

    _, free = locked_plant("tt", 2, 8.008e9, seed=5, phase_start_ui=0.0)
    run(free, Controls(band=2, fd_en=1, pd_en=1), 4 * CYCLES_PER_US)
    slips = free.state()["slips"]
    run(free, Controls(band=2, fd_en=1, pd_en=1), 2 * CYCLES_PER_US)
    assert free.state()["slips"] == slips


# data words and clk_logic

def test_twice_rate_halves_transitions_on_prbs31():
    _, right = locked_plant("tt", 2, seed=6)
    _, twice = locked_plant("fast", 7, 16e9, seed=6)
    assert transitions_per_bit(run(right, Controls(band=2), 100)) == pytest.approx(0.5, abs=0.02)
    assert transitions_per_bit(run(twice, Controls(band=7), 100)) == pytest.approx(0.25, abs=0.02)


def test_clk_logic_follows_the_vco():
    _, right = locked_plant("tt", 2)
    _, twice = locked_plant("fast", 7, 16e9)
    assert right.cycle(Controls(band=2)).clk_logic_ns == pytest.approx(8.0, rel=1e-4)
    assert twice.cycle(Controls(band=7)).clk_logic_ns == pytest.approx(4.0, rel=1e-4)


def test_first_bit_received_in_bit_0():
    # prbs7 read in time order obeys b[n] = b[n-7] xor b[n-6]; the reversed order does not
    _, plant = locked_plant("tt", 2, pattern="prbs7", rj_ui_rms=0.0, eye_ui=1.0, phase_start_ui=0.0)
    ports = run(plant, Controls(band=2), 4)
    bits = [(word >> index) & 1 for port in ports for word in port.words for index in range(64)]
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))
    backwards = bits[::-1]
    assert not all(backwards[n] == backwards[n - 7] ^ backwards[n - 6] for n in range(7, len(bits)))


def test_no_data_gives_no_events_and_no_transitions():
    _, plant = locked_plant("tt", 2, 8.05e9, no_data=True)
    ports = run(plant, Controls(band=2, fd_en=1, pd_en=1), 50)
    assert plant.events_up == plant.events_dn == 0
    assert transitions_per_bit(ports) == 0


# pumps, flags and drift

def test_preset_slews_vf_to_the_search_level():
    curves = frozen("tt")
    plant = Plant(curves, band=2, vf=curves.vf_high_v)
    ports = plant.cycle(Controls(band=2, vf_preset=1))
    slew = curves.if_a / curves.cf_f * ports.clk_logic_ns * 1e-9
    assert curves.vf_high_v - plant.state()["vf"] == pytest.approx(slew, rel=0.05)
    run(plant, Controls(band=2, vf_preset=1), 40)
    assert plant.state()["vf"] == pytest.approx(curves.search_level_v, abs=1e-6)


def with_preset(tmp_path, **preset):
    table = json.loads((CASES / "curves_frozen_tt.json").read_text())
    vctl = table["derived"]["vctl_v"]
    table["preset"] = {"wired": True, "level_v": vctl - 0.11, "low_ua": 8.0, "high_ua": -20.0, **preset}
    path = tmp_path / "curves_preset.json"
    path.write_text(json.dumps(table))
    return load_curves(path)


def test_wired_preset_drives_vf_to_its_own_level(tmp_path):
    curves = with_preset(tmp_path)
    plant = Plant(curves, band=2, vf=curves.vf_high_v, no_data=True)
    ports = plant.cycle(Controls(band=2, vf_preset=1))
    # 20 uA sunk at the top of the travel, falling by about 5% over the first cycle
    drop = 20e-6 / curves.cf_f * ports.clk_logic_ns * 1e-9
    assert curves.vf_high_v - plant.state()["vf"] == pytest.approx(drop, rel=0.05)
    run(plant, Controls(band=2, vf_preset=1), 400)
    assert plant.state()["vf"] == pytest.approx(curves.vctl_v - 0.11, abs=1e-4)

    plant = Plant(curves, band=2, vf=curves.vf_low_v, no_data=True)
    ports = plant.cycle(Controls(band=2, vf_preset=1))
    rise = 8e-6 / curves.cf_f * ports.clk_logic_ns * 1e-9
    assert plant.state()["vf"] - curves.vf_low_v == pytest.approx(rise, rel=0.05)


def test_preset_tied_off_leaves_vf_alone(tmp_path):
    curves = with_preset(tmp_path, wired=False)
    plant = Plant(curves, band=2, vf=curves.vf_high_v, no_data=True)
    run(plant, Controls(band=2, vf_preset=1), 100)
    assert plant.state()["vf"] == curves.vf_high_v


def test_frequency_pump_runs_under_a_preset_that_the_lane_ties_off(tmp_path):
    curves = with_preset(tmp_path, wired=False)
    plant = Plant(curves, band=2, vf=curves.vf_for(2, 8.3e9), phase_start_ui=0.0)
    start = plant.state()["vf"]
    run(plant, Controls(band=2, fd_en=1, vf_preset=1), 50)
    assert plant.state()["vf"] < start - 0.01


@pytest.mark.parametrize("preset", [{"wired": 1}, {"level_v": 2.5}, {"low_ua": -8.0}, {"high_ua": 20.0},
                                    {"level_v": "1.5"}, {"high_ua": float("nan")}])
def test_garbled_preset_fails(tmp_path, preset):
    with pytest.raises(CurveError):
        with_preset(tmp_path, **preset)


def test_preset_without_its_level_fails(tmp_path):
    table = json.loads((CASES / "curves_frozen_tt.json").read_text())
    table["preset"] = {"wired": True, "low_ua": 8.0, "high_ua": -20.0}
    path = tmp_path / "curves_preset.json"
    path.write_text(json.dumps(table))
    with pytest.raises(CurveError):
        load_curves(path)


def test_trim_steps_vf_once_a_rising_edge_while_fd_en_is_low():
    curves = frozen("tt")
    assert curves.trim_up_v == curves.trim_dn_v
    plant = Plant(curves, band=2, no_data=True)
    start = plant.state()["vf"]
    plant.cycle(Controls(band=2, fd_trim_up=1))
    plant.cycle(Controls(band=2, fd_trim_up=1))
    assert plant.state()["vf"] - start == pytest.approx(curves.trim_up_v)
    plant.cycle(Controls(band=2))
    plant.cycle(Controls(band=2, fd_trim_dn=1))
    plant.cycle(Controls(band=2, fd_trim_dn=1))
    plant.cycle(Controls(band=2, fd_trim_dn=0))
    plant.cycle(Controls(band=2, fd_trim_dn=1))
    assert plant.state()["vf"] - start == pytest.approx(curves.trim_up_v - 2 * curves.trim_dn_v)
    plant.cycle(Controls(band=2, fd_en=1))
    plant.cycle(Controls(band=2, fd_en=1, fd_trim_up=1))
    assert plant.state()["vf"] - start == pytest.approx(curves.trim_up_v - 2 * curves.trim_dn_v)


def with_table(tmp_path, **parts):
    table = json.loads((CASES / "curves_frozen_tt.json").read_text())
    table.update(parts)
    path = tmp_path / "curves_parts.json"
    path.write_text(json.dumps(table))
    return load_curves(path)


def test_measured_trims_step_vf_by_their_own_size(tmp_path):
    # up three times the size of dn, so a swapped pair or a sign shows
    curves = with_table(tmp_path, trim={"up_mv": 0.714, "dn_mv": -0.238})
    assert (curves.trim_up_v, curves.trim_dn_v) == pytest.approx((0.714e-3, 0.238e-3))
    plant = Plant(curves, band=2, no_data=True)
    start = plant.state()["vf"]
    plant.cycle(Controls(band=2, fd_trim_up=1))
    assert plant.state()["vf"] - start == pytest.approx(0.714e-3)
    plant.cycle(Controls(band=2, fd_trim_dn=1))
    assert plant.state()["vf"] - start == pytest.approx(0.476e-3)


@pytest.mark.parametrize("trim", [{"up_mv": -0.1, "dn_mv": -0.1}, {"up_mv": 0.1, "dn_mv": 0.1}, {"up_mv": 0.1},
                                  {"up_mv": "0.1", "dn_mv": -0.1}, {"up_mv": float("nan"), "dn_mv": -0.1}, [0.1, -0.1]])
def test_garbled_trims_fail(tmp_path, trim):
    with pytest.raises(CurveError):
        with_table(tmp_path, trim=trim)


def test_vi_flags_at_a_quarter_and_three_quarters_of_the_span():
    curves = frozen("tt")
    quarter = curves.vi_swing_v / 2
    for vi, flags in ((curves.vctl_v + quarter + 0.01, (0, 1)), (curves.vctl_v - quarter - 0.01, (1, 0)),
                      (curves.vctl_v + quarter - 0.01, (0, 0)), (curves.vctl_v - quarter + 0.01, (0, 0))):
        ports = Plant(curves, band=2, vi=vi, no_data=True).cycle(Controls(band=2))
        assert (ports.vi_low, ports.vi_high) == flags


VI_MON = {"low_set_mv": -106.1, "low_clear_mv": -100.1, "high_clear_mv": 95.6, "high_set_mv": 100.9}


def test_measured_flags_set_and_clear_at_their_own_levels(tmp_path):
    curves = with_table(tmp_path, flags=VI_MON)
    vctl = curves.vctl_v
    # each case: the vi before, the vi now, and the flags (vi_low, vi_high) now
    for before, now, flags in ((0.0, 0.098, (0, 0)), (0.0, 0.102, (0, 1)), (0.102, 0.098, (0, 1)),
                               (0.102, 0.094, (0, 0)), (0.0, -0.104, (0, 0)), (0.0, -0.108, (1, 0)),
                               (-0.108, -0.102, (1, 0)), (-0.108, -0.099, (0, 0))):
        plant = Plant(curves, band=2, vi=vctl + before, no_data=True, clamp_vi=True)
        plant.vi = vctl + now
        ports = plant.cycle(Controls(band=2))
        assert (ports.vi_low, ports.vi_high) == flags, (before, now)


@pytest.mark.parametrize("change", [{"low_set_mv": -90.0}, {"high_clear_mv": 110.0}, {"high_set_mv": 450.0},
                                    {"low_clear_mv": 5.0}, {"high_set_mv": None}, {"low_set_mv": "-106"}])
def test_garbled_flags_fail(tmp_path, change):
    flags = {**VI_MON, **change}
    with pytest.raises(CurveError):
        with_table(tmp_path, flags={key: value for key, value in flags.items() if value is not None})


def test_temperature_ramp_moves_the_band_at_its_drift():
    curves = frozen("slow")
    plant = Plant(curves, band=6, vf=curves.vf_for(6, 8e9), no_data=True, temperature_ramp_k_per_us=10.0,
                  ramp_limit_k=20.0)
    run(plant, Controls(band=6), 4 * CYCLES_PER_US)
    state = plant.state()
    assert state["temperature_k"] == pytest.approx(20.0)
    assert state["vco_ghz"] == pytest.approx(8.0 * (1 + 20.0 * curves.drift_per_k[6]), abs=1e-6)
    assert state["vco_ghz"] < 7.9


def test_leak_charges_cf():
    curves = frozen("tt")
    plant = Plant(curves, band=2, no_data=True, cf_leak_na=1.0)
    start = plant.state()["vf"]
    run(plant, Controls(band=2), 2 * CYCLES_PER_US)
    state = plant.state()
    assert state["vf"] - start == pytest.approx(1e-9 * state["time_us"] * 1e-6 / curves.cf_f, rel=1e-3)
