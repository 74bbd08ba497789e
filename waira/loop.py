"""Phase-domain model of the CDR loop, stepped one UI at a time.

Phases are time shifts in UI. The clock phase is the delay of the edge
sampler, the input phase the delay of the data edges, and a positive error
(clock minus input) means the clock is late, so the detector asks for up.
"""

import math
from dataclasses import dataclass

import numpy as np

from waira.prbs import prbs7, prbs31

DEFAULTS = {
    "bit_rate_hz": 16e9,
    "icp_a": 50e-6,
    "rp_ohm": 1e3,
    "cp_f": 0.5e-12,
    "ci_f": 30e-12,
    "kp_hz_per_v": 0.2e9,
    "n": 16,
    "latency_ui": 6,
    "rj_ui_rms": 0.01,
    "pattern": "prbs31",
    "seed": 1,
}

PATTERNS = ("prbs7", "prbs31", "clock")


@dataclass
class Loop:
    bit_rate_hz: float
    icp_a: float
    rp_ohm: float
    cp_f: float
    ci_f: float
    kp_hz_per_v: float
    ki_hz_per_v: float
    latency_ui: int
    rj_ui_rms: float
    pattern: str
    seed: int

    @property
    def ui_s(self):
        return 1.0 / self.bit_rate_hz

    @property
    def vco_hz(self):
        return self.bit_rate_hz / 2

    @property
    def step_ui(self):
        """Phase moved by one bang-bang decision through the proportional path."""
        return self.kp_hz_per_v * self.icp_a * self.rp_ohm / self.vco_hz


@dataclass
class Trace:
    clock_ui: np.ndarray
    input_ui: np.ndarray
    ui_s: float

    @property
    def error_ui(self):
        return self.clock_ui - self.input_ui


def _number(params, key, minimum=None, integer=False):
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{key} must be a number, not {value!r}")
    value = float(value)
    if math.isnan(value) or (minimum is not None and value < minimum):
        raise ValueError(f"{key} = {value} is out of range")
    if integer:
        if value != int(value):
            raise ValueError(f"{key} must be a whole number, not {value}")
        return int(value)
    return value


def loop_parameters(params=None):
    """Merge params over DEFAULTS and check them.

    Keys outside DEFAULTS raise, except ki_hz_per_v (overrides kp/n), so a
    misspelt figure from a bench never falls back to a default unnoticed.
    """
    params = dict(params or {})
    unknown = set(params) - set(DEFAULTS) - {"ki_hz_per_v"}
    if unknown:
        raise ValueError(f"unknown loop parameters: {sorted(unknown)}")
    merged = {**DEFAULTS, **params}
    pattern = merged["pattern"]
    if pattern not in PATTERNS:
        raise ValueError(f"pattern must be one of {PATTERNS}, not {pattern!r}")
    n = _number(merged, "n", minimum=1)
    kp = _number(merged, "kp_hz_per_v", minimum=0)
    ki = _number(merged, "ki_hz_per_v", minimum=0) if "ki_hz_per_v" in merged else kp / n
    bit_rate = _number(merged, "bit_rate_hz")
    if not bit_rate > 0:
        raise ValueError("bit_rate_hz must be positive")
    ci = _number(merged, "ci_f")
    if not ci > 0:
        raise ValueError("ci_f must be positive (math.inf removes the integral path)")
    return Loop(bit_rate_hz=bit_rate, icp_a=_number(merged, "icp_a", minimum=0),
                rp_ohm=_number(merged, "rp_ohm", minimum=0), cp_f=_number(merged, "cp_f", minimum=0),
                ci_f=ci, kp_hz_per_v=kp, ki_hz_per_v=ki,
                latency_ui=_number(merged, "latency_ui", minimum=0, integer=True),
                rj_ui_rms=_number(merged, "rj_ui_rms", minimum=0), pattern=pattern,
                seed=_number(merged, "seed", minimum=0, integer=True))


def data_bits(pattern, count, seed=1):
    if pattern == "clock":
        return np.arange(count) % 2
    if pattern == "prbs7":
        state = seed % 127 + 1
        return np.array(prbs7(count, state), dtype=np.int8)
    if pattern == "prbs31":
        state = seed % 0x7FFFFFFF + 1
        return np.array(prbs31(count, state), dtype=np.int8)
    raise ValueError(f"pattern must be one of {PATTERNS}, not {pattern!r}")


def simulate(params, bits, sj_uipp=0.0, sj_hz=0.0, detector="bang", linear_range_ui=0.5, start_ui=0.0):
    """Run the loop for a number of UI and return the clock and input phases.

    The detector is "bang" (Alexander, sign of the wrapped error on each data
    transition) or "linear" (error over linear_range_ui, clipped to +-1). Its
    decision drives the pump latency_ui UI later for exactly one UI. start_ui
    is the clock's initial phase error.
    """
    loop = params if isinstance(params, Loop) else loop_parameters(params)
    bits = int(bits)
    if bits < 2:
        raise ValueError("need at least 2 UI")
    if detector not in ("bang", "linear"):
        raise ValueError(f"detector must be bang or linear, not {detector!r}")
    if not (math.isfinite(sj_uipp) and math.isfinite(sj_hz) and math.isfinite(start_ui)):
        raise ValueError("jitter and start phase must be finite")

    # stimulus
    data = data_bits(loop.pattern, bits + 1, loop.seed)
    transition = (data[1:] != data[:-1]).astype(float)
    index = np.arange(bits)
    phase_in = 0.5 * sj_uipp * np.sin(2 * math.pi * sj_hz * loop.ui_s * index)
    rng = np.random.default_rng(loop.seed)
    edge = phase_in + rng.normal(0.0, loop.rj_ui_rms, bits) if loop.rj_ui_rms > 0 else phase_in

    # per-UI filter coefficients, exact for a constant current over the UI
    ui = loop.ui_s
    tau = loop.rp_ohm * loop.cp_f
    hold = math.exp(-ui / tau) if tau > 0 else 0.0
    spread = (1 - hold) * tau / ui if tau > 0 else 0.0
    vi_step = loop.icp_a * ui / loop.ci_f
    kp_ui = loop.kp_hz_per_v / loop.vco_hz
    ki_ui = loop.ki_hz_per_v / loop.vco_hz
    ir = loop.icp_a * loop.rp_ohm
    latency = loop.latency_ui
    bang = detector == "bang"
    gain = 1.0 / linear_range_ui

    edge_list = edge.tolist()
    transition_list = transition.tolist()
    decisions = [0.0] * bits
    clock = [0.0] * bits
    theta = float(start_ui)
    vp = 0.0
    vi = 0.0
    for k in range(bits):
        clock[k] = theta
        error = theta - edge_list[k]
        error -= round(error)
        if bang:
            # an exact tie resolves as late, so a noiseless loop still dithers
            sign = 1.0 if error >= 0 else -1.0
        else:
            sign = min(1.0, max(-1.0, error * gain))
        decisions[k] = transition_list[k] * sign
        drive = decisions[k - latency] if k >= latency else 0.0

        # proportional node relaxes towards drive*Icp*Rp, integral node ramps
        target = drive * ir
        vp_mean = target + (vp - target) * spread
        vp = target + (vp - target) * hold
        vi_mean = vi + 0.5 * drive * vi_step
        vi += drive * vi_step
        theta -= kp_ui * vp_mean + ki_ui * vi_mean

    return Trace(clock_ui=np.array(clock), input_ui=phase_in, ui_s=ui)


def _window(period_ui, settle_ui, measure_ui):
    """Start and stop of a window of whole jitter periods after settling."""
    periods = max(1, math.ceil(measure_ui / period_ui))
    return settle_ui, settle_ui + int(round(periods * period_ui))


def jitter_transfer(params, frequencies_hz, amplitude_uipp=0.1, settle_ui=100_000, measure_ui=400_000,
                    detector="bang", linear_range_ui=0.5):
    """Complex jitter transfer (clock over input phase) at each frequency.

    Each frequency is its own run with the same seed. The estimate projects
    both phases on the jitter tone over whole periods after settle_ui.
    """
    loop = params if isinstance(params, Loop) else loop_parameters(params)
    result = []
    for frequency in frequencies_hz:
        if not frequency > 0:
            raise ValueError(f"jitter frequency must be positive, not {frequency}")
        period_ui = loop.bit_rate_hz / frequency
        start, stop = _window(period_ui, settle_ui, measure_ui)
        trace = simulate(loop, stop, amplitude_uipp, frequency, detector, linear_range_ui)
        tone = np.exp(-2j * math.pi * frequency * loop.ui_s * np.arange(start, stop))
        clock = trace.clock_ui[start:stop]
        phase_in = trace.input_ui[start:stop]
        result.append(np.sum((clock - clock.mean()) * tone) / np.sum((phase_in - phase_in.mean()) * tone))
    return np.array(result)


def bandwidth_hz(frequencies_hz, transfer):
    """-3 dB frequency by log interpolation between the first two points that bracket it."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    gain_db = 20 * np.log10(np.abs(np.asarray(transfer)))
    if frequencies.size < 2 or frequencies.size != gain_db.size or np.any(np.diff(frequencies) <= 0):
        raise ValueError("need rising frequencies, one transfer value each")
    below = np.nonzero(gain_db < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the sweep does not bracket the -3 dB point")
    high = below[0]
    low = high - 1
    fraction = (gain_db[low] + 3.0) / (gain_db[low] - gain_db[high])
    return float(np.exp(np.log(frequencies[low]) + fraction * np.log(frequencies[high] / frequencies[low])))


def peak_to_peak_error(params, sj_uipp, sj_hz, settle_ui=30_000, measure_ui=25_000):
    """Twice the largest |clock - input| after settling, over whole jitter periods."""
    loop = params if isinstance(params, Loop) else loop_parameters(params)
    if sj_hz > 0:
        start, stop = _window(loop.bit_rate_hz / sj_hz, settle_ui, measure_ui)
    else:
        start, stop = settle_ui, settle_ui + measure_ui
    trace = simulate(loop, stop, sj_uipp, sj_hz)
    return 2.0 * float(np.max(np.abs(trace.error_ui[start:stop])))


def largest_passing(passes, high, low=0.0, tolerance=0.002):
    """Largest value in [low, high] for which passes(value) holds, by bisection.

    passes is taken to fail everywhere above one threshold. Returns None when
    even low fails and high when high passes.
    """
    if not passes(low):
        return None
    if passes(high):
        return float(high)
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return float(low)
