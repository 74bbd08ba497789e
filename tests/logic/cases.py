"""The logic bench's cases: name, corner, plant options, bench options, expected outcome, review finding."""

import numpy as np


def stray_codes(seed):
    """Johnson start codes off the counting cycle, and prescaler phases, from a fixed seed."""
    generator = np.random.default_rng(seed)
    stray = [0b0010, 0b0100, 0b0101, 0b0110, 0b1001, 0b1010, 0b1011, 0b1101]
    codes = tuple(int(code) for code in generator.choice(stray, 4))
    return codes, tuple(int(phase) for phase in generator.integers(0, 32, 2))


COUNT_START, PRESCALER_START = stray_codes(13)

# the product's fast corner tops out near 13.4 GHz, so twice_rate runs on frozen fast curves of the first
# band_dac, whose band 7 reaches 16.14 GHz; they stand in for a wider extracted or mis-set oscillator
WIDE_VCO = "tests/cases/curves_frozen_fast.json"

CASES = [
    ("prbs31_bottom_codes", "fast", {"band": 0}, {}, "lock", "R5"),
    ("prbs31_top_codes", "slow", {"band": 7}, {}, "lock", "R5"),
    ("prbs31_vf_low", "tt", {"band": 0, "vf": "low"}, {}, "lock", "R5"),
    ("prbs31_vf_high", "tt", {"band": 7, "vf": "high"}, {}, "lock", "R5"),
    ("no_transitions", "tt", {"no_data": True}, {}, "failure", "R5"),
    ("alias_band", "fast", {"band": 6, "vf": (6, 12.0e9), "hold_vf": True}, {"band": 6}, "no lock", "R5"),
    ("twice_rate", "fast", {"band": 7}, {"band": 7, "curves": WIDE_VCO}, "no lock", "R16"),
    ("residual_8mhz", "tt", {"band": 2, "vf": (2, 8.008e9), "hold_vf": True, "clamp_vi": True}, {"band": 2},
     "no lock", "R15"),
    ("slow_eye_jitter", "slow", {"eye_ui": 0.55}, {}, "lock", "R12"),
    ("slow_eye_y_boundary", "slow", {"eye_ui": 0.55, "phase_start_ui": 0.25}, {}, "frequency lock", "R11"),
    ("johnson_stray_start", "tt", {"count_start": COUNT_START, "prescaler_start": PRESCALER_START}, {},
     "counts", "R13"),
    ("ramp_165k", "slow", {"cf_leak_na": 1.0}, {"ramp": True}, "no slip", "R14"),
    ("band_below_8ghz", "slow", {"band": 0}, {"band": 0}, "failure with status", "R5"),
    ("checker_known_errors", "none", {}, {"checker": True}, "errors counted", "none"),
]

