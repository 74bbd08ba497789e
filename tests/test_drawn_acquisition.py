import json
from pathlib import Path

import numpy as np
import pytest

from waira import drawn_acquisition as drawn
from waira import model_acquisition
from waira.acquisition import load_curves

CASES = Path(__file__).parent / "cases"
VDD = 1.2


# vi_mon's flag levels

def sweep(high_set=0.101, high_clear=0.096, low_set=-0.106, low_clear=-0.100, samples=4601):
    """vi - vctl from -0.25 V up to +0.25 V and back, with ideal flags at the given levels."""
    time = np.linspace(0.0, 46e-6, samples)
    offset = np.interp(time, [0, 2e-6, 22e-6, 24e-6, 44e-6, 46e-6], [-0.25, -0.25, 0.25, 0.25, -0.25, -0.25])
    rising = np.arange(samples) <= np.argmax(offset)
    high = np.where(rising, offset > high_set, offset > high_clear) * VDD
    low = np.where(rising, offset < low_clear, offset < low_set) * VDD
    return {"time": time, "offset": offset, "low": low.astype(float), "high": high.astype(float)}


def test_flag_levels_of_a_known_sweep():
    found = drawn.flag_levels(sweep(), VDD)
    assert found == pytest.approx({"high_set_mv": 101.0, "high_clear_mv": 96.0, "low_set_mv": -106.0,
                                   "low_clear_mv": -100.0}, abs=0.2)


def test_flag_levels_keep_each_flag_its_own_levels():
    # the low flag's levels twice the high flag's, so a swapped flag or a swapped edge shows
    found = drawn.flag_levels(sweep(high_set=0.060, high_clear=0.050, low_set=-0.120, low_clear=-0.100), VDD)
    assert found["high_set_mv"] == pytest.approx(60.0, abs=0.2)
    assert found["high_clear_mv"] == pytest.approx(50.0, abs=0.2)
    assert found["low_set_mv"] == pytest.approx(-120.0, abs=0.2)
    assert found["low_clear_mv"] == pytest.approx(-100.0, abs=0.2)


@pytest.mark.parametrize("change", ["stuck low", "inverted high", "chatter", "nan", "low at the top"])
def test_flag_levels_reject_a_broken_sweep(change):
    trace = sweep()
    if change == "stuck low":
        trace["low"][:] = 0.0
    elif change == "inverted high":
        trace["high"] = VDD - trace["high"]
    elif change == "chatter":
        trace["high"][1000:1003] = VDD
    elif change == "nan":
        trace["low"][2000] = np.nan
    else:
        trace["low"][np.argmax(trace["offset"]) - 5:np.argmax(trace["offset"]) + 5] = VDD
    with pytest.raises(ValueError):
        drawn.flag_levels(trace, VDD)


def test_vi_mon_levels_need_the_sweep_output(tmp_path):
    class Missing:
        vdd = VDD

        def run(self, name, body):
            return {}, tmp_path

    with pytest.raises(FileNotFoundError):
        drawn.vi_mon_levels(Missing())


# fd_pump's trim steps

def trim_trace(up_mv, down_mv, leak_mv_per_ns=0.0):
    time = np.linspace(0.0, 26e-9, 2601)
    vf = 1.6 + 1e-3 * (up_mv * np.clip((time - 2.1e-9) / 0.3e-9, 0, 1)
                       + down_mv * np.clip((time - 14.1e-9) / 0.2e-9, 0, 1) + leak_mv_per_ns * time * 1e9)
    return {"time": time, "vf": vf}


def test_trim_steps_of_a_known_run():
    # up three times dn, so a swapped pair shows
    assert drawn.trim_steps(trim_trace(0.3, -0.1)) == pytest.approx({"up_mv": 0.3, "dn_mv": -0.1}, rel=1e-6)


def test_trim_steps_read_over_whole_cycles():
    # a steady leak of 1 uV a ns adds 12 uV to each cycle
    assert drawn.trim_steps(trim_trace(0.3, -0.1, 1e-3)) == pytest.approx({"up_mv": 0.312, "dn_mv": -0.088},
                                                                          rel=1e-6)


@pytest.mark.parametrize("up, down", [(-0.3, -0.1), (0.3, 0.1), (0.0, -0.1)])
def test_trim_steps_of_the_wrong_sign_fail(up, down):
    with pytest.raises(ValueError):
        drawn.trim_steps(trim_trace(up, down))


def test_trim_steps_need_every_window():
    trace = trim_trace(0.3, -0.1)
    keep = trace["time"] < 20e-9
    with pytest.raises(ValueError):
        drawn.trim_steps({"time": trace["time"][keep], "vf": trace["vf"][keep]})
    trace["vf"][100] = np.inf
    with pytest.raises(ValueError):
        drawn.trim_steps(trace)


def test_trim_deck_holds_each_trim_for_one_cycle():
    deck = drawn.trim_deck(1.6, 0.6, 2e-12)
    assert "vtrim_up trim_up 0 pwl(0 0 2.0n 0 2.05n {vdd} 10.0n {vdd} 10.05n 0)" in deck
    assert "vtrim_dn trim_dn 0 pwl(0 0 14.0n 0 14.05n {vdd} 22.0n {vdd} 22.05n 0)" in deck
    assert "xfdp fupp fupn fdnp fdnn fd_en trim_up trim_dn vf vctl nbias vcc_fd vdd vss vf_preset fd_pump" in deck


# the drawn vco in the cells

CELLS = """.subckt bias nbias vctl vcc vdd vss
r1 vcc nbias 1k
.ends
.subckt vco vf vp vi iband vctl p0p p0n p1p p1n
+ p2p p2n p3p p3n nbias vcc vss
xschematic p0p p0n res
.ends
.subckt clk_buf a b
r2 a b 1k
.ends
"""
EXTRACTED = """* vco, extracted by Magic
.subckt vco vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vcc vss
X0 p0p p0n vss vss sg13_lv_nmos w=1u l=0.13u
C0 p0p vss 8.1f
.ends
"""


def test_swap_subckt_takes_the_drawn_vco_alone():
    swapped = drawn.swap_subckt(CELLS, EXTRACTED)
    assert "xschematic" not in swapped and "C0 p0p vss 8.1f" in swapped
    assert "r1 vcc nbias 1k" in swapped and "r2 a b 1k" in swapped
    assert swapped.count(".ends") == 3


@pytest.mark.parametrize("cells, extracted", [
    (CELLS, EXTRACTED.replace("nbias vcc vss", "vcc nbias vss")),
    (CELLS, EXTRACTED.replace(".subckt vco", ".subckt ring")),
    (CELLS.replace(".subckt vco", ".subckt ring"), EXTRACTED),
    (CELLS + CELLS, EXTRACTED),
])
def test_swap_subckt_refuses_other_ports_or_counts(cells, extracted):
    with pytest.raises(ValueError):
        drawn.swap_subckt(cells, extracted)


def test_drawn_context_needs_the_layout(tmp_path, monkeypatch):
    class Context:
        folder = tmp_path

    monkeypatch.setattr(drawn, "LAYOUT", tmp_path / "absent.gds")
    with pytest.raises(drawn.spice.SimulationError):
        drawn.drawn_context(Context())


def test_drawn_curves_carry_the_drawn_vco_flags_and_trims(tmp_path):
    table = json.loads((CASES / "curves_frozen_tt.json").read_text())
    table["sources"] = {}
    bands = [(code, (6.5 + 0.6 * code) * 1e9, (7.3 + 0.6 * code) * 1e9) for code in range(8)]
    flags = {"low_set_mv": -106.1, "low_clear_mv": -100.1, "high_clear_mv": 95.6, "high_set_mv": 100.9}
    trims = {"up_mv": 0.714, "dn_mv": -0.316}
    written = drawn.drawn_curves(table, bands, {"kp_hz_per_v": 112.9e6, "ki_hz_per_v": 4.92e6}, flags, trims)
    assert "flags" not in table and table["measured"]["kp_ghz_per_v"] != 0.1129
    path = tmp_path / "curves.json"
    path.write_text(json.dumps(written))
    curves = load_curves(path)
    assert curves.kp_hz_per_v == pytest.approx(112.9e6) and curves.ki_hz_per_v == pytest.approx(4.92e6)
    assert curves.low_hz[3] == pytest.approx(8.3e9) and curves.high_hz[3] == pytest.approx(9.1e9)
    assert (curves.trim_up_v, curves.trim_dn_v) == pytest.approx((0.714e-3, 0.316e-3))
    assert curves.flags.high_set_v == pytest.approx(0.1009) and curves.flags.low_set_v == pytest.approx(-0.1061)
    assert written["derived"]["kf_ghz_per_v"][0] == pytest.approx(2.0)


# the worst case over the seeds

def seeded_results(tmp_path, times):
    """Result lines for both edges on seeds 1 and 2, with the given lock times (None: no lock)."""
    lines = []
    for (edge, seed), lock_us in times.items():
        name = model_acquisition.case_name(edge, seed)
        lines.append(json.dumps({"case": name, "passed": lock_us is not None, "lock_us": lock_us,
                                 "outcome": "lock" if lock_us is not None else "failure, no phase lock"}))
        lines.append(json.dumps({"end": name, "band": 2, "vf": 1.5, "vi": 1.6}))
    path = tmp_path / "results.jsonl"
    path.write_text("\n".join(lines) + "\n")
    return path


TIMES = {("from_bottom", 1): 20.1, ("from_top", 1): 21.3, ("from_bottom", 2): 25.8, ("from_top", 2): 19.9}


def test_worst_over_seeds_keeps_the_longest_case(tmp_path):
    found = model_acquisition.parse(seeded_results(tmp_path, TIMES), (1, 2))
    figures = model_acquisition.worst_over_seeds(found, (1, 2), "flagged")
    assert figures == pytest.approx({"flagged_cases": 4, "flagged_passed": 4, "flagged_from_bottom_us": 25.8,
                                     "flagged_from_top_us": 21.3, "flagged_us": 25.8, "flagged_worst_seed": 2})


def test_worst_over_seeds_in_the_other_order(tmp_path):
    times = {key: TIMES[(key[0], 3 - key[1])] for key in TIMES}
    found = model_acquisition.parse(seeded_results(tmp_path, times), (1, 2))
    figures = model_acquisition.worst_over_seeds(found, (1, 2), "flagged")
    assert figures["flagged_us"] == pytest.approx(25.8) and figures["flagged_worst_seed"] == 1
    assert figures["flagged_from_top_us"] == pytest.approx(21.3)


def test_worst_over_seeds_prints_no_time_where_a_case_failed(tmp_path):
    found = model_acquisition.parse(seeded_results(tmp_path, {**TIMES, ("from_top", 2): None}), (1, 2))
    figures = model_acquisition.worst_over_seeds(found, (1, 2), "flagged")
    assert figures == {"flagged_cases": 4.0, "flagged_passed": 3.0}


def test_seeded_results_need_every_case(tmp_path):
    path = seeded_results(tmp_path, {key: value for key, value in TIMES.items() if key != ("from_top", 2)})
    with pytest.raises(model_acquisition.AcquisitionError):
        model_acquisition.parse(path, (1, 2))
    with pytest.raises(model_acquisition.AcquisitionError):
        model_acquisition.worst_over_seeds({}, (1, 2), "flagged")


@pytest.mark.parametrize("text, seeds", [("", (None,)), ("1,2,3", (1, 2, 3)), ("7", (7,))])
def test_seeds_from_text(text, seeds):
    assert model_acquisition.parse_seeds(text) == seeds


@pytest.mark.parametrize("text", ["1,,2", "a", "1,1", "-3", "1.5"])
def test_garbled_seeds_fail(text):
    with pytest.raises(model_acquisition.AcquisitionError):
        model_acquisition.parse_seeds(text)
