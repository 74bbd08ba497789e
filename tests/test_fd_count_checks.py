import re
import shutil
from pathlib import Path

import pytest

from waira import spice

ROOT = Path(__file__).resolve().parents[1]
UI = 62.5e-12
T0 = 1e-9
CYCLE = ["0000", "0001", "0011", "0111", "1111", "1110", "1100", "1000"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control(deck):
    text = (ROOT / "benches/blocks" / deck).read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert match, f"{deck} has no control block"
    return match[0]


def bit_sources(prefix, codes, edge=5e-12):
    """Ideal bit waveforms for one count: codes is [(time, code string q0 first)]."""
    lines = []
    for bit in range(4):
        points = [(0.0, codes[0][1][bit])]
        for time, code in codes[1:]:
            if code[bit] != points[-1][1]:
                points += [(time, points[-1][1]), (time + edge, code[bit])]
        pwl = " ".join(f"{time:.6g} {1.2 if level == '1' else 0}" for time, level in points)
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 pwl({pwl})")
    return lines


def counts(moves, latency):
    """Fine codes after each event index in moves: [(event, index)]."""
    return [(0.0, CYCLE[0])] + [(T0 + 3 * event * UI + latency, CYCLE[index % 8] if isinstance(index, int) else index)
                                for event, index in moves]


def tran_deck(fine_up, fine_dn, coarse_up, coarse_dn, supply_ohms=1000):
    lines = ["* synthetic counts for the fd_count_tran checks", "vcc vcc 0 2.5", "vdd vdd 0 1.2",
             "vccm vcc vcc_dut 0", "vddm vdd vdd_dut 0", f"rcc vcc_dut 0 {supply_ohms}", "rdd vdd_dut 0 1e9",
             "vupp upp 0 pwl(0 2.2 1.01n 2.2 1.02n 2.5)", "vdnp dnp 0 pwl(0 2.2 1.0725n 2.2 1.0825n 2.5)"]
    for name, codes in (("up_f", fine_up), ("dn_f", fine_dn), ("up_c", coarse_up), ("dn_c", coarse_dn)):
        lines += bit_sources(name, codes)
    return "\n".join(lines) + "\n" + control("fd_count_tran.sp") + ".end\n"


def run(tmp_path, text, wanted):
    log = spice.run(text, tmp_path, name="check")
    return spice.values(log, wanted)


FIGURES = ["fine_bad", "coarse_bad", "coarse_steps", "up_fine_final", "dn_fine_final", "supply_ma",
           "latency_up_ps"]


def coarse(first, latency=250e-12, until=85, events=131):
    return counts([(event, (event - first) // 32 + 1) for event in range(first, min(until, events), 32)], latency)


def good_fine(latency=150e-12, events=131):
    return counts([(event, event + 1) for event in range(events)], latency)


def test_correct_counts_pass(tmp_path):
    found = run(tmp_path, tran_deck(good_fine(), good_fine(182.5e-12), coarse(20), coarse(5, latency=312.5e-12)), FIGURES)
    assert found["fine_bad"] == 0
    assert found["coarse_bad"] == 0
    assert found["coarse_steps"] == 6
    assert found["up_fine_final"] == 3
    assert found["supply_ma"] == pytest.approx(2.5, rel=1e-3)
    # up crosses 2.35 V at 1.015 ns, up_f3 rises at 1.15 ns plus half its 5 ps edge
    assert found["latency_up_ps"] == pytest.approx(137.5, abs=1)


def test_missed_event_fails(tmp_path):
    fine = counts([(event, event + 1 - (event >= 40)) for event in range(131)], 150e-12)
    found = run(tmp_path, tran_deck(fine, good_fine(), coarse(20), coarse(5)), FIGURES)
    assert found["fine_bad"] >= 1
    assert found["up_fine_final"] == 2


def test_swapped_bit_order_fails(tmp_path):
    fine = [(time, code[::-1]) for time, code in good_fine()]
    found = run(tmp_path, tran_deck(good_fine(), fine, coarse(20), coarse(5)), FIGURES)
    assert found["fine_bad"] >= 100


def test_stray_code_fails(tmp_path):
    fine = good_fine()
    fine[30] = (fine[30][0], "0101")
    found = run(tmp_path, tran_deck(fine, good_fine(), coarse(20), coarse(5)), FIGURES)
    assert found["fine_bad"] >= 1


@pytest.mark.parametrize("spacing", [31, 16])
def test_coarse_spacing_other_than_32_fails(tmp_path, spacing):
    moves = [(20, 1), (20 + spacing, 2), (20 + spacing + 32, 3)]
    found = run(tmp_path, tran_deck(good_fine(), good_fine(), counts(moves, 250e-12), coarse(5)), FIGURES)
    assert found["coarse_bad"] >= 1


def test_coarse_step_while_off_fails(tmp_path):
    found = run(tmp_path, tran_deck(good_fine(), good_fine(), coarse(4, until=131), coarse(5)), FIGURES)
    assert found["coarse_bad"] >= 1


def test_missing_output_fails(tmp_path):
    text = tran_deck(good_fine(), good_fine(), coarse(20), coarse(5)).replace("vup_f2 up_f2", "vup_f2 up_f2_open")
    with pytest.raises(spice.SimulationError):
        run(tmp_path, text, FIGURES)


def test_stray_return_counted(tmp_path):
    lines = ["* synthetic stray starts", "vcc vcc 0 2.5", "vdd vdd 0 1.2",
             "vupp s1_upp 0 pwl(0 2.2 1.01n 2.2 1.02n 2.5)", "vdnp s1_dnp 0 pwl(0 2.2 1.0725n 2.2 1.0825n 2.5)"]
    paths = {("1", "u"): ["0010", "0001"], ("1", "d"): ["0100", "1001", "0010", "0001"],
             ("2", "u"): ["0101", "1011", "0110", "1101", "1010", "0000"]}
    for copy in "1234":
        for side in "ud":
            path = paths.get((copy, side), ["1010", "0000"])
            moves = [(event, path[event + 1] if event + 1 < len(path) else
                      CYCLE[(CYCLE.index(path[-1]) + event + 2 - len(path)) % 8]) for event in range(10)]
            offset = UI if side == "d" else 0
            lines += bit_sources(f"s{copy}_{side}f", [(0.0, path[0])] + [
                (T0 + 8 * event * UI + offset + 150e-12, code) for event, code in moves])
    found = run(tmp_path, "\n".join(lines) + "\n" + control("fd_count_stray.sp") + ".end\n",
                ["stray_bad", "stray_worst_events", "s1_uf_events_to_cycle", "s2_uf_start_bits", "s2_uf_events_to_cycle",
                 "s1_df_events_to_cycle", "latency_up_ps"])
    assert found["stray_bad"] == 0
    assert found["s2_uf_start_bits"] == 5
    assert found["s2_uf_events_to_cycle"] == 5
    assert found["s1_uf_events_to_cycle"] == 1
    assert found["s1_df_events_to_cycle"] == 3
    assert found["stray_worst_events"] == 5
    assert found["latency_up_ps"] == pytest.approx(137.5, abs=1)


def test_stray_that_never_returns_fails(tmp_path):
    lines = ["* synthetic stray starts", "vcc vcc 0 2.5", "vdd vdd 0 1.2",
             "vupp s1_upp 0 pwl(0 2.2 1.01n 2.2 1.02n 2.5)", "vdnp s1_dnp 0 pwl(0 2.2 1.0725n 2.2 1.0825n 2.5)"]
    for copy in range(1, 5):
        for side in "ud":
            lines += bit_sources(f"s{copy}_{side}f", [(0.0, "0101"), (T0 + 150e-12, "1010"), (T0 + 8 * UI + 150e-12, "0101")])
    found = run(tmp_path, "\n".join(lines) + "\n" + control("fd_count_stray.sp") + ".end\n",
                ["stray_bad", "stray_worst_events"])
    assert found["stray_bad"] == 8
    assert found["stray_worst_events"] == 99
