"""Acquisition model of the lane, stepped once a clk_logic cycle for the logic testbench."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from waira.curves import BANDS, DATA, MEASURED_KEYS, TYPED, CurveError
from waira.prbs import prbs7, prbs31

BIT_RATE_HZ = 16e9
CLOCK_UI_PER_CYCLE = 128
WORD_BITS = 64
CHUNK_BITS = 4096
PATTERNS = ("prbs31", "prbs7", "clock")
DIRECTION_RULES = ("beyond", "returning")

# johnson counting cycle, bit 0 sets first
JOHNSON_CYCLE = (0b0000, 0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000)
PRESCALE = 32


def johnson_next(code):
    """One event: shift towards bit 3 with bit 3 inverted into bit 0, bit 1 corrected to b0 & (b2 | ~b3)."""
    b0, b1, b2, b3 = ((code >> index) & 1 for index in range(4))
    return (1 - b3) | ((b0 & (b2 | (1 - b3))) << 1) | (b1 << 2) | (b2 << 3)


JOHNSON_NEXT = tuple(johnson_next(code) for code in range(16))


@dataclass(frozen=True)
class Preset:
    """fd_pump's preset as the lane has it: whether the logic's vf_preset reaches it, its level, and the current
    it drives into vf held at the bottom and at the top of the travel."""
    wired: bool
    level_v: float
    low_a: float
    high_a: float

    def current_a(self, vf, vf_low, vf_high):
        if vf < self.level_v:
            return self.low_a * (self.level_v - vf) / (self.level_v - vf_low)
        return self.high_a * (vf - self.level_v) / (vf_high - self.level_v)


@dataclass(frozen=True)
class Flags:
    """vi_mon's flag levels as vi - vctl: vi_high sets above high_set and clears below high_clear, vi_low sets
    below low_set and clears above low_clear."""
    low_set_v: float
    low_clear_v: float
    high_clear_v: float
    high_set_v: float


@dataclass(frozen=True)
class Curves:
    corner: str
    low_hz: tuple
    high_hz: tuple
    vf_low_v: float
    vf_high_v: float
    vctl_v: float
    drift_per_k: tuple
    search_level_v: float
    kp_hz_per_v: float
    ki_hz_per_v: float
    icp_up_a: float
    icp_dn_a: float
    eye_ui: float
    if_a: float
    cf_f: float
    rp_ohm: float
    cp_f: float
    ci_f: float
    vi_swing_v: float
    trim_up_v: float
    trim_dn_v: float
    latency_ui: int
    # None: the design's preset, a slew at If/Cf to the search level
    preset: Preset = None
    # None: flags at a quarter and three quarters of vi's span, without hysteresis
    flags: Flags = None

    def frequency_hz(self, band, vf):
        """Band frequency at vf, linear between the measured ends of the travel."""
        fraction = (vf - self.vf_low_v) / (self.vf_high_v - self.vf_low_v)
        return self.low_hz[band] + fraction * (self.high_hz[band] - self.low_hz[band])

    def vf_for(self, band, frequency_hz):
        fraction = (frequency_hz - self.low_hz[band]) / (self.high_hz[band] - self.low_hz[band])
        return self.vf_low_v + fraction * (self.vf_high_v - self.vf_low_v)


def _number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CurveError(f"{where}: {key} is missing or not a finite number ({value!r})")
    return float(value)


def _list(table, key, where):
    values = table.get(key) if isinstance(table, dict) else None
    if not isinstance(values, list) or len(values) != BANDS:
        raise CurveError(f"{where}: {key} must list {BANDS} numbers")
    return [_number({key: value}, key, where) for value in values]


def _preset(table, vf_low, vf_high, where):
    if table is None:
        return None
    if not isinstance(table, dict) or not isinstance(table.get("wired"), bool):
        raise CurveError(f"{where}: preset needs wired (true or false), level_v, low_ua and high_ua")
    level = _number(table, "level_v", where)
    low, high = (_number(table, key, where) * 1e-6 for key in ("low_ua", "high_ua"))
    if not vf_low < level < vf_high:
        raise CurveError(f"{where}: the preset level {level} V lies outside the vf travel")
    if not (low > 0 > high):
        raise CurveError(f"{where}: the preset must source at the bottom of the travel and sink at the top "
                         f"({low * 1e6:g} and {high * 1e6:g} uA)")
    return Preset(wired=table["wired"], level_v=level, low_a=low, high_a=high)


def _flags(table, swing, where):
    if table is None:
        return None
    if not isinstance(table, dict):
        raise CurveError(f"{where}: flags needs low_set_mv, low_clear_mv, high_clear_mv and high_set_mv")
    levels = [_number(table, key, where) * 1e-3 for key in ("low_set_mv", "low_clear_mv", "high_clear_mv",
                                                            "high_set_mv")]
    if not -swing < levels[0] <= levels[1] < 0 < levels[2] <= levels[3] < swing:
        raise CurveError(f"{where}: the flag levels {[round(1e3 * level, 2) for level in levels]} mV must rise from "
                         f"low set to high set, straddle vctl and lie within vi's span")
    return Flags(*levels)


def _trims(table, typed_v, where):
    if table is None:
        return typed_v, typed_v
    up, down = (_number(table, key, where) * 1e-3 for key in ("up_mv", "dn_mv"))
    if not (up > 0 > down):
        raise CurveError(f"{where}: a trim up must raise vf and a trim dn lower it ({up * 1e3:g} and "
                         f"{down * 1e3:g} mV)")
    return up, -down


def load_curves(corner):
    """Curves of one corner ("tt", ...) from waira/data, or of a curve file given by its path."""
    path = Path(corner) if str(corner).endswith(".json") else DATA / f"curves_{corner}.json"
    where = str(path)
    try:
        table = json.loads(path.read_text())
    except FileNotFoundError:
        raise CurveError(f"no curve file {where}; run python3 -m waira.curves") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CurveError(f"{where}: not a curve file: {error}") from None
    if not isinstance(table, dict) or "generated" not in table:
        raise CurveError(f"{where}: not a generated curve file")
    measured, derived, typed = (table.get(part) for part in ("measured", "derived", "typed"))
    for key in MEASURED_KEYS:
        _number(measured, key, where)
    for key in TYPED:
        _number(typed, key, where)

    lows = [_number(measured, f"band{code}_low_ghz", where) * 1e9 for code in range(BANDS)]
    highs = [_number(measured, f"band{code}_high_ghz", where) * 1e9 for code in range(BANDS)]
    if any(not high > low > 0 for low, high in zip(lows, highs)):
        raise CurveError(f"{where}: every band needs 0 < low < high")
    vctl = _number(derived, "vctl_v", where)
    swing = typed["vf_swing_v"]
    search = _number(derived, "search_level_v", where)
    if not (swing > 0 and vctl - swing <= search <= vctl + swing):
        raise CurveError(f"{where}: the search level {search} V lies outside the vf travel")
    eye = _number(measured, "model_eye_width_ui", where)
    if not 0 < eye <= 1:
        raise CurveError(f"{where}: model_eye_width_ui = {eye}")
    for key in ("kp_ghz_per_v", "ki_mhz_per_v", "icp_up_ua", "icp_dn_ua"):
        if not measured[key] > 0:
            raise CurveError(f"{where}: {key} must be positive")
    latency = typed["latency_ui"]
    if latency != int(latency) or latency < 0:
        raise CurveError(f"{where}: latency_ui must be a whole number")
    trim_up, trim_dn = _trims(table.get("trim"), typed["trim_mhz"] * 1e6 / (typed["kf_design_ghz_per_v"] * 1e9),
                              where)

    return Curves(
        corner=str(table.get("corner", corner)), low_hz=tuple(lows), high_hz=tuple(highs),
        vf_low_v=vctl - swing, vf_high_v=vctl + swing, vctl_v=vctl,
        drift_per_k=tuple(1e-6 * value for value in _list(derived, "drift_ppm_per_k", where)),
        search_level_v=search, kp_hz_per_v=measured["kp_ghz_per_v"] * 1e9,
        ki_hz_per_v=measured["ki_mhz_per_v"] * 1e6, icp_up_a=measured["icp_up_ua"] * 1e-6,
        icp_dn_a=measured["icp_dn_ua"] * 1e-6, eye_ui=eye, if_a=typed["if_ua"] * 1e-6,
        cf_f=typed["cf_pf"] * 1e-12, rp_ohm=typed["rp_ohm"], cp_f=typed["cp_pf"] * 1e-12,
        ci_f=typed["ci_pf"] * 1e-12, vi_swing_v=typed["vi_swing_v"],
        trim_up_v=trim_up, trim_dn_v=trim_dn, latency_ui=int(latency),
        preset=_preset(table.get("preset"), vctl - swing, vctl + swing, where),
        flags=_flags(table.get("flags"), typed["vi_swing_v"], where))


@dataclass
class Controls:
    band: int = 0
    fd_en: int = 0
    pd_en: int = 0
    vf_preset: int = 0
    fd_trim_up: int = 0
    fd_trim_dn: int = 0


@dataclass
class Ports:
    fd_up_c: int
    fd_dn_c: int
    fd_up_f: int
    fd_dn_f: int
    vi_low: int
    vi_high: int
    words: tuple
    clk_logic_ns: float


class Counter:
    """One direction's counts: a fine Johnson count of single events and a coarse one behind a divide-by-32."""

    def __init__(self, coarse=0, fine=0, prescaler=0):
        for code in (coarse, fine):
            if not (isinstance(code, (int, np.integer)) and 0 <= code < 16):
                raise ValueError(f"a Johnson start code must be 0 to 15, not {code!r}")
        if not 0 <= prescaler < PRESCALE:
            raise ValueError(f"the prescaler start must be 0 to {PRESCALE - 1}, not {prescaler}")
        self.coarse = int(coarse)
        self.fine = int(fine)
        self.prescaler = int(prescaler)

    def add(self, events):
        for _ in range(events):
            self.fine = JOHNSON_NEXT[self.fine]
        ticks, self.prescaler = divmod(self.prescaler + events, PRESCALE)
        for _ in range(ticks):
            self.coarse = JOHNSON_NEXT[self.coarse]


def _bits(pattern, count, state):
    """count bits of the pattern after state (the last bits sent, as an int), and the new state."""
    if pattern == "clock":
        bits = [(state + 1 + index) & 1 for index in range(count)]
        return bits, bits[-1]
    length, generate = (31, prbs31) if pattern == "prbs31" else (7, prbs7)
    sequence = generate(length + count, state)[length:]
    new_state = 0
    for bit in sequence[-length:]:
        new_state = (new_state << 1) | bit
    return sequence, new_state


class Plant:
    def __init__(self, curves, seed=1, pattern="prbs31", band=0, vf=None, tx_ppm=0.0, rj_ui_rms=0.01,
                 eye_ui=None, temperature_ramp_k_per_us=0.0, cf_leak_na=0.0, hold_vf=False, clamp_vi=False,
                 no_data=False, phase_start_ui=None, count_start=(0, 0, 0, 0), prescaler_start=(0, 0),
                 vi=None, direction_rule="beyond", ramp_limit_k=None):
        if not isinstance(curves, Curves):
            raise TypeError("curves must come from load_curves")
        if pattern not in PATTERNS:
            raise ValueError(f"pattern must be one of {PATTERNS}, not {pattern!r}")
        if direction_rule not in DIRECTION_RULES:
            raise ValueError(f"direction_rule must be one of {DIRECTION_RULES}, not {direction_rule!r}")
        if len(count_start) != 4 or len(prescaler_start) != 2:
            raise ValueError("count_start is (c_up, c_dn, f_up, f_dn) and prescaler_start is (up, dn)")
        eye = curves.eye_ui if eye_ui is None else float(eye_ui)
        if not 0 < eye <= 1:
            raise ValueError(f"eye_ui must lie in (0, 1], not {eye}")
        if rj_ui_rms < 0:
            raise ValueError("rj_ui_rms must not be negative")
        if vf is not None and not curves.vf_low_v <= vf <= curves.vf_high_v:
            raise ValueError(f"vf = {vf:.4f} V lies outside the travel {curves.vf_low_v:.4f} to "
                             f"{curves.vf_high_v:.4f} V")
        if vi is not None and not abs(vi - curves.vctl_v) <= curves.vi_swing_v:
            raise ValueError(f"vi = {vi:.4f} V lies outside vctl +- {curves.vi_swing_v} V")

        self.curves = curves
        self.rng = np.random.default_rng(seed)
        self.pattern = pattern
        self.no_data = bool(no_data)
        self.spread_ui = 1.0 - eye
        self.rj_ui_rms = float(rj_ui_rms)
        self.data_ui_s = 1.0 / (BIT_RATE_HZ * (1 + 1e-6 * tx_ppm))
        self.hold_vf = bool(hold_vf)
        self.clamp_vi = bool(clamp_vi)
        self.cf_leak_a = 1e-9 * cf_leak_na
        self.temperature_ramp_k_per_us = float(temperature_ramp_k_per_us)
        self.ramp_limit_k = ramp_limit_k
        self.beyond_rule = direction_rule == "beyond"
        self.band = self._band(band)

        # analog state
        self.vf = curves.vctl_v if vf is None else float(vf)
        self.vi = curves.vctl_v if vi is None else float(vi)
        self.vp = curves.vctl_v
        self.temperature_k = 0.0
        self.time_s = 0.0
        self.controls = Controls(band=self.band)

        # phase: theta counts clock UI (half VCO periods) and bit k starts at theta_k = k + psi_k
        start = self.rng.uniform(-0.5, 0.5) if phase_start_ui is None else float(phase_start_ui)
        self.theta = start
        self.psi_start = start
        self.cycle_end = math.ceil(start - 0.5) + CLOCK_UI_PER_CYCLE
        self.bit_index = 0
        self.carry = None
        self.decisions = [0] * curves.latency_ui
        self.fd_drive = 0
        self.last_y = None

        # data stream, one random offset an edge
        self.stream_state = int(self.rng.integers(1, 1 << (31 if pattern == "prbs31" else 7)))
        self.stream_base = 0
        self.stream_bits = np.zeros(0, dtype=np.int8)
        self.stream_offsets = np.zeros(0)
        self.previous_bit = 0
        self._extend()

        self.up = Counter(count_start[0], count_start[2], prescaler_start[0])
        self.dn = Counter(count_start[1], count_start[3], prescaler_start[1])
        self.events_up = 0
        self.events_dn = 0
        self.vi_low = self.vi_high = 0
        self._flag()

    def _flag(self):
        """vi_mon's flags for the present vi, each set and cleared at its own level."""
        curves = self.curves
        flags = curves.flags
        offset = self.vi - curves.vctl_v
        if flags is None:
            self.vi_low = int(offset < -curves.vi_swing_v / 2)
            self.vi_high = int(offset > curves.vi_swing_v / 2)
            return
        if offset < flags.low_set_v:
            self.vi_low = 1
        elif offset > flags.low_clear_v:
            self.vi_low = 0
        if offset > flags.high_set_v:
            self.vi_high = 1
        elif offset < flags.high_clear_v:
            self.vi_high = 0

    def _band(self, band):
        if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
            raise ValueError(f"band must be 0 to {BANDS - 1}, not {band!r}")
        return int(band)

    def _extend(self):
        if self.no_data:
            bits = [0] * CHUNK_BITS
        else:
            bits, self.stream_state = _bits(self.pattern, CHUNK_BITS, self.stream_state)
        offsets = self.spread_ui * (self.rng.random(CHUNK_BITS) - 0.5)
        if self.rj_ui_rms > 0:
            offsets += self.rng.normal(0.0, self.rj_ui_rms, CHUNK_BITS)
        keep = max(0, self.bit_index - 8 - self.stream_base)
        self.stream_bits = np.concatenate([self.stream_bits[keep:], np.array(bits, dtype=np.int8)])
        self.stream_offsets = np.concatenate([self.stream_offsets[keep:], offsets])
        self.stream_base += keep
        self.bit_list = self.stream_bits.tolist()
        self.offset_list = self.stream_offsets.tolist()

    def _base_hz(self):
        curves = self.curves
        return curves.frequency_hz(self.band, self.vf) * (1 + curves.drift_per_k[self.band] * self.temperature_k)

    def vco_hz(self):
        curves = self.curves
        return (self._base_hz() + curves.kp_hz_per_v * (self.vp - curves.vctl_v)
                + curves.ki_hz_per_v * (self.vi - curves.vctl_v))

    def cycle(self, controls):
        curves = self.curves
        self.band = self._band(controls.band)
        trim = 0
        if not controls.fd_en and not self.hold_vf:
            # the trim one-shots fire on a rising input and only while fd_en is low
            trim = (int(bool(controls.fd_trim_up) and not self.controls.fd_trim_up)
                    - int(bool(controls.fd_trim_dn) and not self.controls.fd_trim_dn))
        self.controls = Controls(**{name: int(getattr(controls, name)) for name in vars(Controls())})
        step = curves.trim_up_v if trim > 0 else -curves.trim_dn_v if trim < 0 else 0.0
        self.vf = min(max(self.vf + step, curves.vf_low_v), curves.vf_high_v)

        # constants of this cycle
        ui = self.data_ui_s
        tau = curves.rp_ohm * curves.cp_f
        hold = math.exp(-ui / tau)
        spread = (1 - hold) * tau / ui
        up_rp = curves.icp_up_a * curves.rp_ohm
        dn_rp = curves.icp_dn_a * curves.rp_ohm
        vi_up = 0.0 if self.clamp_vi else curves.icp_up_a * ui / curves.ci_f
        vi_dn = 0.0 if self.clamp_vi else curves.icp_dn_a * ui / curves.ci_f
        vi_top = curves.vctl_v + curves.vi_swing_v
        vi_bottom = curves.vctl_v - curves.vi_swing_v
        pd_on = bool(controls.pd_en)
        # a preset that the lane ties off never sees the logic's vf_preset
        preset_seen = bool(controls.vf_preset) and (curves.preset is None or curves.preset.wired)
        fd_on = bool(controls.fd_en) and not self.hold_vf and not preset_seen
        preset = preset_seen and not self.hold_vf
        vf_step = curves.if_a * ui / curves.cf_f
        preset_circuit = curves.preset
        preset_scale = ui / curves.cf_f
        leak_step = 0.0 if self.hold_vf else self.cf_leak_a * ui / curves.cf_f
        kf = (curves.high_hz[self.band] - curves.low_hz[self.band]) / (curves.vf_high_v - curves.vf_low_v)
        temperature_scale = 1 + curves.drift_per_k[self.band] * self.temperature_k
        kf_scaled = kf * temperature_scale
        vctl = curves.vctl_v
        search_level = curves.search_level_v
        vf_top, vf_bottom = curves.vf_high_v, curves.vf_low_v
        kp = curves.kp_hz_per_v
        ki = curves.ki_hz_per_v
        two_ui = 2 * ui
        latency = curves.latency_ui
        beyond = self.beyond_rule

        theta = self.theta
        vf, vp, vi = self.vf, self.vp, self.vi
        decisions = self.decisions
        fd_drive = self.fd_drive
        last_y = self.last_y
        previous_bit = self.previous_bit
        up_events = dn_events = 0
        thetas = [] if self.carry is None else [self.carry[1]]
        first_index = self.bit_index if self.carry is None else self.carry[0]
        base = self._base_hz() - kf_scaled * vf

        k = self.bit_index
        end = self.cycle_end
        stream_base, bit_list, offset_list = self.stream_base, self.bit_list, self.offset_list
        stream_length = len(bit_list)
        vf_moves = preset or fd_on or leak_step != 0.0
        while theta < end:
            position = k - stream_base
            if position >= stream_length:
                self._extend()
                stream_base, bit_list, offset_list = self.stream_base, self.bit_list, self.offset_list
                stream_length = len(bit_list)
                position = k - stream_base
            bit = bit_list[position]
            thetas.append(theta)

            # data edge: detector samples and the alexander decision
            decision = 0
            if bit != previous_bit:
                psi = theta - k + offset_list[position]
                quarter = int(math.floor(4 * (psi - math.floor(psi))))
                x = quarter < 2
                y = quarter == 1 or quarter == 2
                fd_drive = 0
                if last_y is not None and y != last_y[0]:
                    x_sample = (x if y else last_y[1]) if beyond else x
                    if y == x_sample:
                        dn_events += 1
                        fd_drive = -1
                    else:
                        up_events += 1
                        fd_drive = 1
                last_y = (y, x)
                wrapped = psi - math.floor(psi + 0.5)
                decision = -1 if wrapped >= 0 else 1
            previous_bit = bit
            decisions.append(decision)
            drive = decisions.pop(0)
            if not pd_on:
                drive = 0

            # pumps over this UI
            if drive > 0:
                target = vctl + up_rp
                vi_next = vi + vi_up
            elif drive < 0:
                target = vctl - dn_rp
                vi_next = vi - vi_dn
            else:
                target = vctl
                vi_next = vi
            vp_mean = target + (vp - target) * spread
            vp = target + (vp - target) * hold
            if vi_next > vi_top:
                vi_next = vi_top
            elif vi_next < vi_bottom:
                vi_next = vi_bottom
            vi_mean = 0.5 * (vi + vi_next)
            vi = vi_next

            vf_mean = vf
            if vf_moves:
                vf_next = vf + leak_step
                if preset and preset_circuit is not None:
                    gap = preset_circuit.level_v - vf
                    step = preset_circuit.current_a(vf, vf_bottom, vf_top) * preset_scale
                    vf_next += step if abs(step) < abs(gap) else gap
                elif preset:
                    gap = search_level - vf
                    vf_next += vf_step if gap > vf_step else (-vf_step if gap < -vf_step else gap)
                elif fd_on:
                    vf_next += fd_drive * vf_step
                if vf_next > vf_top:
                    vf_next = vf_top
                elif vf_next < vf_bottom:
                    vf_next = vf_bottom
                vf_mean = 0.5 * (vf + vf_next)
                vf = vf_next

            frequency = base + kf_scaled * vf_mean + kp * (vp_mean - vctl) + ki * (vi_mean - vctl)
            theta += two_ui * frequency
            k += 1

        thetas.append(theta)
        if k + 1 - self.stream_base >= len(self.bit_list):
            self._extend()
        carry = (k - 1, thetas[-2])
        words, period_s = self._sample(first_index, thetas, end)
        self.carry = carry
        self.theta = theta
        self.bit_index = k
        self.cycle_end = end + CLOCK_UI_PER_CYCLE
        self.vf, self.vp, self.vi = vf, vp, vi
        self.fd_drive = fd_drive
        self.last_y = last_y
        self.previous_bit = previous_bit
        self.time_s += period_s
        self._ramp(period_s)

        self.events_up += up_events
        self.events_dn += dn_events
        self.up.add(up_events)
        self.dn.add(dn_events)
        self._flag()
        return Ports(fd_up_c=self.up.coarse, fd_dn_c=self.dn.coarse, fd_up_f=self.up.fine, fd_dn_f=self.dn.fine,
                     vi_low=self.vi_low, vi_high=self.vi_high, words=words,
                     clk_logic_ns=1e9 * period_s)

    def _ramp(self, period_s):
        step = self.temperature_ramp_k_per_us * 1e6 * period_s
        if self.ramp_limit_k is not None:
            room = self.ramp_limit_k - abs(self.temperature_k)
            step = math.copysign(min(abs(step), max(room, 0.0)), step)
        self.temperature_k += step

    def _sample(self, first_index, thetas, end):
        """Both words of the cycle and the cycle's period, from theta at the start of each bit."""
        thetas = np.array(thetas)
        indices = first_index + np.arange(len(thetas))
        samples = end - CLOCK_UI_PER_CYCLE + 0.5 + np.arange(CLOCK_UI_PER_CYCLE)
        slot = np.searchsorted(thetas, samples, side="right") - 1
        position = slot + (samples - thetas[slot]) / (thetas[slot + 1] - thetas[slot])
        bit = indices[slot]
        fraction = position - slot
        offsets = self.stream_offsets
        base = self.stream_base
        here = offsets[bit - base]
        following = offsets[np.minimum(bit + 1 - base, len(offsets) - 1)]
        bit = bit - (fraction < here) + (fraction > 1 + following)
        values = self.stream_bits[np.clip(bit - base, 0, len(self.stream_bits) - 1)].astype(np.uint64)
        weights = np.left_shift(np.uint64(1), np.arange(WORD_BITS, dtype=np.uint64))
        words = tuple(int(np.sum(values[start:start + WORD_BITS] * weights, dtype=np.uint64))
                      for start in (0, WORD_BITS))

        # the cycle ends where theta reaches end, inside its last bit; the first cycle starts before bit 0
        start_theta = end - CLOCK_UI_PER_CYCLE
        if start_theta < thetas[0]:
            start = indices[0] - (thetas[0] - start_theta) / (thetas[1] - thetas[0])
        else:
            start = np.interp(start_theta, thetas, indices)
        return words, float(np.interp(end, thetas, indices) - start) * self.data_ui_s

    def state(self):
        psi = self.theta - self.bit_index
        return {"vco_ghz": float(self.vco_hz()) / 1e9, "vf": float(self.vf), "vi": float(self.vi),
                "vp": float(self.vp), "phase_ui": float(psi - math.floor(psi + 0.5)), "events_up": self.events_up,
                "events_dn": self.events_dn, "slips": int(math.floor(psi + 0.5) - math.floor(self.psi_start + 0.5)),
                "temperature_k": float(self.temperature_k), "time_us": 1e6 * float(self.time_s), "band": self.band}
