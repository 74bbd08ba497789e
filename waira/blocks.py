"""Block benches through signoff's header and cells, and the model built from them."""

import json
import math
from concurrent.futures import ThreadPoolExecutor
import re

import numpy as np

from waira import channel, curves, measure, model, model_acquisition, netlist, prbs, spice, tx
from waira.bench import HOT_C, HOT_WAYS, OPERATING_POINT_WAYS

UI = 62.5e-12
FRONT_STEP_LIMIT = 1e-12
# band edges run trapezoidal, since gear's damping slowed the 12 GHz band by 1% at a 2 ps limit
BAND_METHOD, BAND_STEP_LIMIT = "trap", 3e-12
# the two ends that bound the covered range are rows, and need the finer limit at fast
RANGE_STEP_LIMIT = 2e-12
# the gains are differences of a few MHz, where gear's smoother cycle-to-cycle frequency counts for more
GAIN_METHOD, GAIN_STEP_LIMIT = "gear", 2e-12
TARGET_HZ = 8e9
# Cp's admittance is a third of Rp's here, and Ci's series resistance still negligible
FILTER_HZ = 100e6
SAMPLES_PER_UI = 32
PULSE_LEAD_UI = 4
PULSE_TAIL_UI = 24
PULSE_DELAY = 0.25e-9
CODES = range(8)
# vf travel about vctl; the ends of each band are read there
VF_SWING = 0.2
# the preset's level is read where vf has come from the top of its travel, 0.3 V at a time constant of about
# 150 ns (fd_pump_tran); the last 500 ns must move it less than 0.1 mV
PRESET_OPEN_NS, PRESET_SETTLE_NS, PRESET_STEP_NS = 10, 4000, 20
# every ring run starts from its own operating point with p0p held off balance until the kick is released
KICK_RELEASE = 20e-12
BAND_SETTLE_NS = 0.5
# four periods of the slowest band end at slow fit in the window
BAND_MEASURE_NS = 0.9
# the ring's self-heating settles with a time constant of about 7 ns after the start
GAIN_SETTLE_NS = 6.0
# vp and vi act on varactors, so the ring follows their steps within a few periods
SEGMENT_SETTLE_NS = 0.5
STEP_NS = 0.02
# vi's group starts after vp's widest step back to the centre, about 80 MHz of the ring at fast
GROUP_SETTLE_NS = 1.5
# the port gains are small, so their steps are wide
PORT_STEP = 0.2
GAIN_MEASURE_NS = 1.0
# Ki moves the ring by only a few MHz, and a 1 ns window reads it within about 0.3 MHz
VI_MEASURE_NS = 2.0
# each port is stepped -, +, +, - about its centre, so a linear drift of the ring cancels in the pairs
PORT_ORDER = (-1, +1, +1, -1)
# each bias level starts from its own operating point, so only the kick has to die away
TRACK_SETTLE_NS, TRACK_MEASURE_NS = 1.0, 1.5
# the tracking figure is a difference of damped frequencies, and read 2.60 MHz with gear at 2 ps and 3.49 at 0.25 ps
# (tt), where trap at 0.5 ps gave 3.487
TRACK_METHOD, TRACK_STEP_LIMIT = "trap", 0.5e-12
# a failed ring operating point costs up to minutes, so the ways that found one at this corner go first
NEWTON_WAY = next(way for way in OPERATING_POINT_WAYS if way.startswith("optran 1"))
# the ring's biases settle well within 100 ns of the pure transient operating point
RING_PURE_WAY = "optran 0 0 0 1n 100n 0"
# the drift is read at the ends of the specified temperature range
DRIFT_TEMPERATURES_C = (-40.0, 125.0)
RING_WAYS = (NEWTON_WAY, RING_PURE_WAY, *(way for way in OPERATING_POINT_WAYS if way != NEWTON_WAY))
PURE_FRONT_CORNERS = ("tt",)
# the acquisition with vi_mon's flags and the drawn vco binds at tt
FLAGGED_CORNER = "tt"
ring_ways_found = {}


def front_end_head(transmitter):
    """Transmitter, channel, pads, bias and ctle: the deck lines every front-end run starts with."""
    return f""".option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
{transmitter}
xch line_p line_n rxp rxn channel
xbias nbias vctl vcc vdd 0 bias
xrx rxp rxn vterm vcc 0 rx_input
xctle rxp rxn datap datan nbias vcc 0 ctle
"""


def front_end(context, transmitter, stop_ns, name):
    """Transmitter, channel, pads, bias and ctle, with the data bus loaded by the real sampler and fd inputs."""
    clock = "\n".join(f"vck{index} ck{index} 0 {{vcc-1.0{sign}0.15}}" for index, sign in enumerate("+-"))
    body = f"""
{front_end_head(transmitter)}{clock}
xs0 datap datan ck0 ck1 s0p s0n nbias vcc 0 sampler
xs1 datap datan ck1 ck0 s1p s1n nbias vcc 0 sampler
xs2 datap datan ck0 ck1 s2p s2n nbias vcc 0 sampler
xs3 datap datan ck1 ck0 s3p s3n nbias vcc 0 sampler
* the frequency detector's data input is an npn13G2 pair like a sampler's, so a fifth sampler stands for it
xs4 datap datan ck0 ck1 s4p s4n nbias vcc 0 sampler
.control
{{optran}}
{spice.tran(stop_ns * 1e-9, context.step_limit(FRONT_STEP_LIMIT))}
wrdata front.txt v(datap)-v(datan)
print v(vterm)[0] > vterm.txt
.endc
"""
    # the way that found the ring's operating point at this corner suits the front end too, except at tt, where
    # both Newton ways fail on the front end after about 7 CPU-s each and the pure way finds it
    newton_first = (context.corner not in PURE_FRONT_CORNERS
                    and NEWTON_WAY in ring_ways_found.get(context.corner, {NEWTON_WAY}))
    _, folder = context.run_searching(name, body, newton_first=newton_first)
    trace = measure.read_wrdata(folder / "front.txt", ["data"])
    return trace["time"], trace["data"]


def operating_vterm(context):
    """vterm, vctl and nbias from one operating point of the bias cell and the front end at the corner."""
    body = """
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias nbias vctl vcc vdd 0 bias
xrx rxp rxn vterm vcc 0 rx_input
xctle rxp rxn datap datan nbias vcc 0 ctle
.control
op
let vterm_v = v(vterm)
let vctl_v = v(vctl)
let nbias_v = v(nbias)
print vterm_v vctl_v nbias_v
.endc
"""
    values, _ = context.run("bias_op", body, ["vterm_v", "vctl_v", "nbias_v"])
    return values["vterm_v"], values["vctl_v"], values["nbias_v"]


def pulse_response(context, vterm):
    """One-UI pulse at the sampler input, from one run of the front end with a single one."""
    count = PULSE_LEAD_UI + 1 + PULSE_TAIL_UI
    bits = [0] * count
    bits[PULSE_LEAD_UI] = 1
    stop_ns = (PULSE_DELAY + count * UI) * 1e9
    time, data = front_end(context, tx.source_lines(bits, vterm, PULSE_DELAY, "line_p", "line_n"), stop_ns, "pulse")
    return single_pulse(time, data)


def single_pulse(time, data):
    """The response to the single one less the response to zeros, on the model's grid, and the sample of its edge.

    Nothing reaches the sampler before the transmitter's edge, so the level
    there stands for the response to zeros.
    """
    time = np.asarray(time, dtype=float)
    data = np.asarray(data, dtype=float)
    count = PULSE_LEAD_UI + 1 + PULSE_TAIL_UI
    grid = PULSE_DELAY + np.arange(0, count * SAMPLES_PER_UI) * UI / SAMPLES_PER_UI
    if time.ndim != 1 or time.shape != data.shape or time.size < 2:
        raise ValueError("the front end's response needs one time and one value a sample")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(data)) and np.all(np.diff(time) > 0)):
        raise ValueError("the front end's response holds unordered or non-finite samples")
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise ValueError(f"the front end's response spans {time[0]:.4g} to {time[-1]:.4g} s, short of the pulse")
    edge = PULSE_DELAY + PULSE_LEAD_UI * UI
    pulse = np.interp(grid, time, data) - np.interp(edge, time, data)
    return pulse, PULSE_LEAD_UI * SAMPLES_PER_UI


def data_delay(pulse, start, bits=None):
    """Mean delay from the transmitter's bit boundaries to the data crossings at the sampler input.

    The wave of a PRBS7 run is built from the pulse by superposition, so it
    holds the crossings of the transistor front end where that is linear.
    Sample start of the pulse is the transmitter boundary in front of its bit.
    """
    bits = bits or prbs.prbs7(254)
    length = len(bits) * SAMPLES_PER_UI + pulse.size
    wave = np.zeros(length)
    for index, bit in enumerate(bits):
        if bit:
            wave[index * SAMPLES_PER_UI:index * SAMPLES_PER_UI + pulse.size] += pulse
    wave -= 0.5 * pulse.sum() / SAMPLES_PER_UI
    times = (np.arange(length) - start) / SAMPLES_PER_UI
    found = measure.crossings(times, wave, 0.0, 0)
    rough = (np.argmax(pulse) - start) / SAMPLES_PER_UI - 0.5
    boundaries = np.round(found - rough).astype(int)
    real = [(time, boundary) for time, boundary in zip(found, boundaries)
            if 8 <= boundary < len(bits) and bits[boundary] != bits[boundary - 1]]
    if len(real) < 16:
        raise spice.SimulationError(f"only {len(real)} data crossings in the superposed wave")
    return float(np.mean([time - boundary for time, boundary in real])) * UI


RING = """
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
xbias nbias vctl vcc vdd 0 bias
{bands}
vdp dp 0 {{vcc}}
vdn dn 0 {{vcc-0.3}}
xvco vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vcc 0 vco
xband b0 b1 b2 iband nbias vcc vdd 0 band_dac
xbufi p0p p0n cip cin nbias vcc 0 clk_buf
xbufq p2p p2n cqp cqn nbias vcc 0 clk_buf
xfd p0p p0n p1p p1n p2p p2n p3p p3n dp dn fup fun fdp fdn nbias vcc 0 fd
"""


def ring_deck(code, extra, analysis, ports, method):
    """The VCO with its band DAC and its real loads: both clock buffers and the frequency detector.

    ports gives the vf, vp and vi source cards.
    """
    bands = "\n".join(f"vb{index} b{index} 0 {{{(code >> index) & 1}*vdd}}" for index in range(3))
    return "\n".join([f".option reltol=1e-3 abstol=1e-12 vntol=1e-6 method={method}",
                      RING.format(bands=bands), ports, extra, analysis])


def ring_run(context, name, body, temperature_c=None, only=None):
    """A ring deck run, trying first the operating-point ways that have found one at this corner, cheapest first.

    A run at a temperature of its own keeps its own record of ways. Above
    HOT_C the fine pseudo-transient comes right after Newton, because the
    coarse one sends npn13G2 self-heating to NaN there. With only, that way
    alone is tried. Returns the run's figures, its folder and its way.
    """
    found = ring_ways_found.setdefault(context.corner if temperature_c is None else (context.corner, temperature_c),
                                       set())
    ways = RING_WAYS
    if temperature_c is not None and temperature_c > HOT_C:
        ways = (NEWTON_WAY, *HOT_WAYS, *(way for way in RING_WAYS if way != NEWTON_WAY))
    ways = [only] if only else sorted(ways, key=lambda way: way not in found)
    failures = []
    for way in ways:
        try:
            result = context.run(name, body.replace("{optran}", way))
        except spice.SimulationError as error:
            failures.append(str(error))
            continue
        found.add(way)
        return (*result, way)
    raise spice.SimulationError(f"{name}: no operating point: " + " / ".join(failures))


def stepped(segments, first_ns):
    """PWL cards for vf, vp and vi that step from segment to segment, and the measuring windows.

    segments is [(vf, vp, vi, measure_ns)] or [(vf, vp, vi, measure_ns,
    settle_ns)]. The first segment settles for first_ns from the kicked
    start, every later one for its own settle_ns or SEGMENT_SETTLE_NS after
    its step.
    """
    points = {port: [] for port in ("vf", "vp", "vi")}
    windows = []
    time = 0.0
    for index, segment in enumerate(segments):
        *levels, measure_ns = segment[:4]
        settle = first_ns if index == 0 else (segment[4] if len(segment) > 4 else SEGMENT_SETTLE_NS)
        for port, volts in zip(points, levels):
            points[port].append((time + (STEP_NS if index else 0.0), volts))
        windows.append((time + settle, time + settle + measure_ns))
        time += settle + measure_ns
        for port, volts in zip(points, levels):
            points[port].append((time, volts))
    cards = []
    for port, pairs in points.items():
        text = " ".join(f"{at:.4f}n {volts:.6f}" for at, volts in pairs)
        cards.append(f"v{port} {port} 0 pwl({text})")
    return "\n".join(cards), windows, time


def ring_frequencies(context, code, segments, name, method, step_limit, first_ns):
    """Ring frequency in each segment of one run whose port voltages step from segment to segment.

    The run starts from its own operating point at the first segment's
    port voltages, so only the kick has to die away before the first window.
    """
    ports, windows, stop_ns = stepped(segments, first_ns)
    return ring_windows(context, code, ports, windows, stop_ns, name, method, step_limit)


def ring_windows(context, code, ports, windows, stop_ns, name, method, step_limit, temperature_c=None):
    """Ring frequency in each window (ns) of one kicked run with the given port cards."""
    kick = spice.holds([("ring", "p0p", "{vcc-0.45}")], release=KICK_RELEASE)
    extra = kick if temperature_c is None else f"{kick}\n.temp {temperature_c:g}"
    analysis = (f".control\n{{optran}}\n{spice.tran(stop_ns * 1e-9, context.step_limit(step_limit))}\n"
                f"wrdata ring.txt v(cip)-v(cin)\n.endc")
    _, folder, _ = ring_run(context, name, ring_deck(code, extra, analysis, ports, method), temperature_c)
    if temperature_c is not None:
        check_temperature(folder / f"{name}.log", temperature_c)
    trace = measure.read_wrdata(folder / "ring.txt", ["clock"])
    rising = measure.crossings(trace["time"], trace["clock"], 0.0, +1)
    found = []
    for start, stop in windows:
        inside = rising[(rising >= start * 1e-9) & (rising <= stop * 1e-9)]
        if len(inside) < 4:
            raise spice.SimulationError(f"{name}: the ring gave {len(inside)} edges from {start:.2f} to {stop:.2f} ns")
        found.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return found


def check_temperature(log_path, temperature_c):
    """Every analysis of a run must have been done at the temperature that its deck set."""
    temperatures = [float(value) for value in re.findall(r"analysis at TEMP = (\S+)", log_path.read_text())]
    if not temperatures or any(abs(value - temperature_c) > 1e-6 for value in temperatures):
        raise spice.SimulationError(f"{log_path}: ran at {temperatures or 'no stated'} C, not {temperature_c:g} C")


def ring_drift(context, code):
    """Fractional drift per kelvin of one band with vf, vp and vi at vctl, from a run at each end of the range.

    Both runs keep this corner's process and supply. The ports are tied to
    the bias leaf's own vctl, since the loop filter and Cf hold them there.
    """
    ports = "\n".join(f"v{port} {port} vctl 0" for port in ("vf", "vp", "vi"))
    windows = [(BAND_SETTLE_NS, BAND_SETTLE_NS + BAND_MEASURE_NS)]
    stop_ns = BAND_SETTLE_NS + BAND_MEASURE_NS
    found = {}
    for temperature in DRIFT_TEMPERATURES_C:
        name = f"ring_c{code}_{'cold' if temperature < 0 else 'hot'}"
        found[temperature] = ring_windows(context, code, ports, windows, stop_ns, name, BAND_METHOD,
                                          BAND_STEP_LIMIT, temperature)[0]
    return drift_per_k(found), found


def drift_per_k(found):
    """ppm/K between the coldest and the hottest of {temperature: frequency}."""
    cold, hot = min(found), max(found)
    frequencies = [found[cold], found[hot]]
    if not (hot > cold and all(np.isfinite(frequencies)) and min(frequencies) > 0):
        raise spice.SimulationError(f"no drift from the ring at {found}")
    return 1e6 * math.log(found[hot] / found[cold]) / (hot - cold)


def band_end(context, code, vctl, sign, step_limit=BAND_STEP_LIMIT):
    """Ring frequency at one end of the vf travel, from a run of its own."""
    segments = [(vctl + sign * VF_SWING, vctl, vctl, BAND_MEASURE_NS)]
    name = f"ring_c{code}_{'high' if sign > 0 else 'low'}"
    return ring_frequencies(context, code, segments, name, BAND_METHOD, step_limit, BAND_SETTLE_NS)[0]


def band_edges(context, code, vctl):
    """(code, f at vctl - VF_SWING, f at vctl + VF_SWING), both ends side by side.

    Only the lane's start state walks the bands this way, and it lies on the
    lane's critical path like the first two trims.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(lambda sign: band_end(context, code, vctl, sign), (-1, +1))
    return code, low, high


def vco_bands(context, vctl, codes=CODES):
    """[(code, f at vctl - VF_SWING, f at vctl + VF_SWING)] for the band codes."""
    codes = list(codes)
    ends = [(code, sign) for code in codes for sign in (-1, +1)]

    def run(end):
        code, sign = end
        bounding = end in ((codes[0], -1), (codes[-1], +1))
        return band_end(context, code, vctl, sign, RANGE_STEP_LIMIT if bounding else BAND_STEP_LIMIT)

    # the first run alone finds the operating-point way for the others
    found = [run(ends[0])] + context.run_many_calls(run, ends[1:])
    return [(code, found[2 * index], found[2 * index + 1]) for index, code in enumerate(codes)]


def band_holding(context, vctl, target, first_code=len(CODES) // 2):
    """The band whose vf reach is most nearly centred on the target, running only the codes on the way.

    Steps from the middle code towards the target until a band reaches it,
    then runs the neighbour on the side of the target, since overlapping
    bands may centre it better.
    """
    measured = {}

    def edges(code):
        if code not in measured:
            measured[code] = band_edges(context, code, vctl)
        return measured[code]

    code = first_code
    for _ in CODES:
        _, low, high = edges(code)
        if low <= target <= high:
            break
        code += -1 if target < low else +1
        if code not in CODES:
            raise spice.SimulationError(f"no band reaches {target / 1e9:.3f} GHz: {sorted(measured.values())}")
    else:
        raise spice.SimulationError(f"no band reaches {target / 1e9:.3f} GHz: {sorted(measured.values())}")
    _, low, high = edges(code)
    neighbour = code + (1 if target > (low + high) / 2 else -1)
    if neighbour in CODES:
        edges(neighbour)
    reaching = [band for band in measured.values() if band[1] <= target <= band[2]]
    return min(reaching, key=lambda band: abs((band[1] + band[2]) / 2 - target)), sorted(measured.values())


def mirrored(levels):
    """The levels, then the same in reverse, with the two middle copies joined into one window of twice the length.

    Every level's windows then centre on the middle of the run, so a linear
    drift of the ring adds the same to each of them.
    """
    sequence = list(levels) + list(reversed(levels))
    joined = []
    for level in sequence:
        if joined and joined[-1][0] == level:
            joined[-1][1] += 1
        else:
            joined.append([level, 1])
    return [(level, count) for level, count in joined]


def gain_segments(vctl, vf, hold_v, order=PORT_ORDER):
    """Segments of the gains and hold run and the (port, level) of each.

    vp runs from one end of its step through -hold_v, vctl and +hold_v to the
    other end and back, then vi is stepped about vctl with vp at vctl. order
    gives the sign of the first step of each port.
    """
    first = order[0]
    if tuple(order) != (first, -first, -first, first) or first not in (-1, +1):
        raise ValueError(f"the step order must be -, +, +, - or +, -, -, +, not {order}")
    if not 0 < hold_v < PORT_STEP:
        raise ValueError(f"the hold step must lie between 0 and the port step {PORT_STEP} V, not {hold_v}")
    vp_levels = [first * PORT_STEP, first * hold_v, 0.0, -first * hold_v, -first * PORT_STEP]
    vi_levels = [first * PORT_STEP, -first * PORT_STEP]
    segments, labels = [], []
    for port, levels in (("vp", vp_levels), ("vi", vi_levels)):
        for index, (level, count) in enumerate(mirrored(levels)):
            vp = vctl + (level if port == "vp" else 0.0)
            vi = vctl + (level if port == "vi" else 0.0)
            settle = GROUP_SETTLE_NS if port == "vi" and index == 0 else SEGMENT_SETTLE_NS
            measure_ns = VI_MEASURE_NS if port == "vi" else GAIN_MEASURE_NS
            segments.append((vf, vp, vi, count * measure_ns, settle))
            labels.append((port, level))
    return segments, labels


def gains_and_hold(labels, frequencies, hold_v):
    """Kp, Ki and the proportional hold up and down from the window frequencies of one stepped run.

    Each port's gain is the mean frequency at its upper step less the mean at
    its lower step, over twice the step. The holds are the moves from vp at
    vctl to vp at vctl + hold_v and at vctl - hold_v, both positive where the
    ring follows vp in the right direction.
    """
    if len(labels) != len(frequencies):
        raise ValueError(f"{len(frequencies)} frequencies for {len(labels)} windows")
    found = {}
    for label, frequency in zip(labels, frequencies):
        frequency = float(frequency)
        if not np.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"window {label} gives no frequency ({frequency})")
        found.setdefault(label, []).append(frequency)

    def mean(port, level):
        if (port, level) not in found:
            raise ValueError(f"the run has no window with {port} at {level:+.4f} V")
        return float(np.mean(found[port, level]))

    centre = mean("vp", 0.0)
    return {"kp_hz_per_v": (mean("vp", PORT_STEP) - mean("vp", -PORT_STEP)) / (2 * PORT_STEP),
            "ki_hz_per_v": (mean("vi", PORT_STEP) - mean("vi", -PORT_STEP)) / (2 * PORT_STEP),
            "hold_up_hz": mean("vp", hold_v) - centre, "hold_down_hz": centre - mean("vp", -hold_v)}


def hold_step(icp_up, icp_dn, rp_ohm):
    """The mean offset of vp with PRBS, 0.5·Icp·Rp, since the pump is silent on a UI without a transition."""
    if not (icp_up > 0 and icp_dn > 0 and rp_ohm > 0):
        raise ValueError(f"the hold needs a positive Icp and Rp, not {icp_up}, {icp_dn} A and {rp_ohm} ohm")
    return 0.5 * 0.5 * (icp_up + icp_dn) * rp_ohm


def port_gains(context, vctl, code, vf, hold_v, order=PORT_ORDER, name=None):
    """Kp, Ki and the proportional hold at the band and vf that hold 8 GHz, from one run stepping vp and vi."""
    segments, labels = gain_segments(vctl, vf, hold_v, order)
    found = ring_frequencies(context, code, segments, name or f"ring_gains_c{code}", GAIN_METHOD, GAIN_STEP_LIMIT,
                             GAIN_SETTLE_NS)
    return gains_and_hold(labels, found, hold_v)


def pump_current(context, vctl):
    """Icp into vi held at vctl, with up asserted and with dn asserted; the loop takes their mean."""
    body = f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
xbias nbias vctl vcc vdd 0 bias
vup_p upp 0 {{vcc-0.3*(1-state)}}
vup_n upn 0 {{vcc-0.3*state}}
vdn_p dnp 0 {{vcc-0.3*state}}
vdn_n dnn 0 {{vcc-0.3*(1-state)}}
.param state=1
xpump upp upn dnp dnn vdd vp vi vctl nbias vcc vdd 0 pump
vhold vi 0 {vctl:.6f}
.control
op
let icp_up_ua = 1e6 * i(vhold)
print icp_up_ua
alterparam state=0
reset
op
let icp_dn_ua = -1e6 * i(vhold)
print icp_dn_ua
.endc
"""
    values, _ = context.run("pump_op", body, ["icp_up_ua", "icp_dn_ua"])
    return values["icp_up_ua"] * 1e-6, values["icp_dn_ua"] * 1e-6


def loop_filter_deck(vctl, frequency_hz=FILTER_HZ):
    """The pump leaf with up asserted, vctl, vp and vi held, and 1 V of AC on vp and then on vi."""
    return f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
xbias nbias vctl_bias vcc vdd 0 bias
vctl vctl 0 {vctl:.6f}
vup_p upp 0 {{vcc}}
vup_n upn 0 {{vcc-0.3}}
vdn_p dnp 0 {{vcc-0.3}}
vdn_n dnn 0 {{vcc}}
xpump upp upn dnp dnn vdd vp vi vctl nbias vcc vdd 0 pump
vhp vp 0 dc {vctl:.6f} ac 1
vhi vi 0 dc {vctl:.6f} ac 0
.control
ac lin 1 {frequency_hz:g} {frequency_hz:g}
let rp_ohm = 1 / real(-i(vhp))
let cp_pf = 1e12 * imag(-i(vhp)) / (2 * pi * {frequency_hz:g})
print rp_ohm cp_pf
alter vhp ac = 0
alter vhi ac = 1
ac lin 1 {frequency_hz:g} {frequency_hz:g}
let ci_pf = 1e12 * imag(-i(vhi)) / (2 * pi * {frequency_hz:g})
print ci_pf
.endc
"""


def loop_filter(context, vctl):
    """Rp, Cp and Ci of the pump leaf at the corner, as the admittance of vp and of vi to vctl."""
    values, _ = context.run("loop_filter", loop_filter_deck(vctl), ["rp_ohm", "cp_pf", "ci_pf"])
    return filter_values(values)


def filter_values(values):
    rp, cp, ci = (values[key] for key in ("rp_ohm", "cp_pf", "ci_pf"))
    if not (rp > 0 and cp > 0 and ci > 0):
        raise spice.SimulationError(f"the loop filter reads Rp {rp} ohm, Cp {cp} pF, Ci {ci} pF")
    return {"rp_ohm": rp, "cp_f": cp * 1e-12, "ci_f": ci * 1e-12}


def fd_pump_head(vctl, nbias):
    # nbias is held at the level of the bias operating point (operating_vterm) and gmin raised to 1e-10 S: with
    # the bias cell in the deck, or at the default gmin, the operating point went to NaN in the npn self-heating at
    # one corner or another as single devices of the leaf were resized; held and raised it was found for four
    # leaves at every corner, with the currents within 2e-5 of the default's where both found one (frequency
    # detector note)
    return f"""
.option rshunt=1e12 gmin=1e-10
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vnbias nbias 0 {nbias:.6f}
vctl vctl 0 {vctl:.6f}
"""


def fd_pump_deck(vctl, nbias, frequency_hz=FILTER_HZ):
    """The fd_pump leaf enabled, vf and vctl held at vctl: up asserted, then dn, then idle with 1 V of AC on vf."""
    return fd_pump_head(vctl, nbias) + f""".param up=1 dn=0
vup_p upp 0 {{vcc-0.3*(1-up)}}
vup_n upn 0 {{vcc-0.3*up}}
vdn_p dnp 0 {{vcc-0.3*(1-dn)}}
vdn_n dnn 0 {{vcc-0.3*dn}}
ven en 0 {{vdd}}
xfdp upp upn dnp dnn en 0 0 vf vctl nbias vcc vdd 0 0 fd_pump
vhold vf 0 dc {vctl:.6f} ac 0
.control
op
let if_up_ua = 1e6 * i(vhold)
print if_up_ua
alterparam up=0
alterparam dn=1
reset
op
let if_dn_ua = -1e6 * i(vhold)
print if_dn_ua
alterparam dn=0
reset
alter vhold ac = 1
ac lin 1 {frequency_hz:g} {frequency_hz:g}
let cf_pf = 1e12 * imag(-i(vhold)) / (2 * pi * {frequency_hz:g})
print cf_pf
.endc
"""


def frequency_pump(context, vctl, nbias):
    """If (mean of up and dn) and Cf of the fd_pump leaf at the corner."""
    values, _ = context.run("fd_pump", fd_pump_deck(vctl, nbias), ["if_up_ua", "if_dn_ua", "cf_pf"])
    return frequency_pump_values(values)


def frequency_pump_values(values):
    up, down, cf = (values[key] for key in ("if_up_ua", "if_dn_ua", "cf_pf"))
    if not (up > 0 and down > 0 and cf > 0):
        raise spice.SimulationError(f"the fd_pump reads If {up} uA up, {down} uA dn, Cf {cf} pF")
    return {"if_up_ua": up, "if_dn_ua": down, "if_ua": (up + down) / 2, "cf_pf": cf}


def fd_preset_deck(vctl, nbias):
    """The fd_pump leaf disabled and idle with its vf_preset asserted: the current into vf held at each end of the
    travel, then the level where vf comes to rest once the hold opens."""
    return fd_pump_head(vctl, nbias) + f"""vup_p upp 0 {{vcc-0.3}}
vup_n upn 0 {{vcc}}
vdn_p dnp 0 {{vcc-0.3}}
vdn_n dnn 0 {{vcc}}
vpre preset 0 {{vdd}}
xfdp upp upn dnp dnn 0 0 0 vf vctl nbias vcc vdd 0 preset fd_pump
vhold held 0 dc {vctl - VF_SWING:.6f}
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
vopen open 0 pwl(0 1 {PRESET_OPEN_NS}n 1 {PRESET_OPEN_NS + 0.1}n 0)
shold held vf open 0 hold
* the disabled pump's operating point needs these hints
.nodeset v(xfdp.up_src)={{vcc-0.5}} v(xfdp.gate_off)={{vcc-1.1}} v(xfdp.gate_on)={{vcc-0.3}} v(xfdp.gate_top)={{vcc-0.3}}
.control
op
let preset_low_ua = 1e6 * i(vhold)
print preset_low_ua
alter vhold dc = {vctl + VF_SWING:.6f}
op
let preset_high_ua = 1e6 * i(vhold)
print preset_high_ua
tran 10n {PRESET_SETTLE_NS}n 0 {PRESET_STEP_NS}n
meas tran preset_level_v find v(vf) at={PRESET_SETTLE_NS}n
meas tran preset_early_v find v(vf) at={PRESET_SETTLE_NS - 500}n
.endc
"""


def frequency_preset(context, vctl, nbias):
    """fd_pump's preset at the corner, and whether the lane carries the logic's vf_preset to it."""
    values, _ = context.run("fd_preset", fd_preset_deck(vctl, nbias),
                            ["preset_low_ua", "preset_high_ua", "preset_level_v", "preset_early_v"])
    text = "".join(path.read_text() for path in context.netlist_files())
    return preset_values(values, vctl, preset_wired(text))


def preset_values(values, vctl, wired):
    low, high, level = (values[key] for key in ("preset_low_ua", "preset_high_ua", "preset_level_v"))
    if not abs(level - values["preset_early_v"]) < 1e-4:
        raise spice.SimulationError(f"vf still moved {1e3 * (level - values['preset_early_v']):.3f} mV in the "
                                    f"preset's last 500 ns")
    if not (low > 0 > high and vctl - VF_SWING < level < vctl + VF_SWING):
        raise spice.SimulationError(f"the fd_pump preset reads {low} uA at the bottom of the travel, {high} uA at "
                                    f"the top and a level of {level} V")
    return {"wired": wired, "level_v": level, "low_ua": low, "high_ua": high}


def preset_wired(text):
    """True where fd_pump's vf_preset pin reaches a port of the lane that is not a supply, so the logic drives it."""
    reached = netlist.pin_nets(text, "lane", "fd_pump", "vf_preset")
    if len(reached) != 1:
        raise spice.SimulationError(f"the lane holds {len(reached)} fd_pump instances, not one")
    _, net, is_port = reached[0]
    return is_port and not re.fullmatch(r"0|(vcc|vdd|vss)\w*", net)


def start_state(context, target):
    """Band code, vf, Kf and the front end's figures that the lane starts from."""
    vterm, vctl, _ = operating_vterm(context)
    (code, low, high), bands = band_holding(context, vctl, target)
    kf = (high - low) / (2 * VF_SWING)
    vf = vctl - VF_SWING + (target - low) / kf
    pulse, start = pulse_response(context, vterm)
    return {"code": code, "vf": vf, "kf": kf, "vctl": vctl, "vterm": vterm,
            "data_delay": data_delay(pulse, start),
            "model_eye_height_mv": model.model_eye_height_mv({"pulse_v": pulse, "samples_per_ui": SAMPLES_PER_UI}),
            "bands": bands}


def input_capacitance(context):
    body = """
vcc vcc 0 {vcc}
xrx padp padn vterm vcc 0 rx_input
ip 0 padp dc 0 ac 1
in 0 padn dc 0 ac 0
.control
ac lin 1 8e9 8e9
let input_cap_p_ff = 1e15 * imag(1 / v(padp)) / (2 * pi * 8e9)
print input_cap_p_ff
alter ip ac = 0
alter in ac = 1
ac lin 1 8e9 8e9
let input_cap_n_ff = 1e15 * imag(1 / v(padn)) / (2 * pi * 8e9)
print input_cap_n_ff
.endc
"""
    values, _ = context.run("input_cap", body, ["input_cap_p_ff", "input_cap_n_ff"])
    return min(values["input_cap_p_ff"], values["input_cap_n_ff"])


def acquisition_curves(context, figures, vctl, filter_parts, pump_parts, drift, preset):
    """A curve file of this run's band ends, gains, pumps, loop filter, drift, eye and vctl for the acquisition model.

    drift is (band, ppm/K) from the ring runs at both ends of the temperature
    range, and is given to every band.
    """
    drift_band, drift_ppm = drift
    lows = [figures[f"band{code}_low_ghz"] for code in range(curves.BANDS)]
    highs = [figures[f"band{code}_high_ghz"] for code in range(curves.BANDS)]
    kf = [(high - low) / (2 * VF_SWING) for low, high in zip(lows, highs)]
    drifts = [drift_ppm] * curves.BANDS
    typed = {key: value for key, (value, _) in curves.TYPED.items()}
    typed.update(vf_swing_v=VF_SWING, rp_ohm=filter_parts["rp_ohm"], cp_pf=filter_parts["cp_f"] * 1e12,
                 ci_pf=filter_parts["ci_f"] * 1e12, if_ua=pump_parts["if_ua"], cf_pf=pump_parts["cf_pf"])
    derived = {"kf_ghz_per_v": kf, "drift_ppm_per_k": drifts, "vctl_v": vctl,
               **curves.search_level(lows, highs, kf, drifts, vctl, VF_SWING, typed["full_range_k"])}
    low_c, high_c = DRIFT_TEMPERATURES_C
    return {"generated": f"written by the model bench at {context.corner} from its own figures",
            "corner": context.corner, "vcc_v": context.vcc, "temperature_c": float(context.params["temp"]),
            "measured": {key: figures[key] for key in curves.MEASURED_KEYS}, "derived": derived, "typed": typed,
            "preset": preset,
            "sources": {"preset": "fd_preset run of this bench, and the wiring of fd_pump's vf_preset in the lane "
                                  "netlist (wired where it reaches a port of the lane that is not a supply)",
                        "drift_ppm_per_k": f"ring runs of band {drift_band} of this bench with vf, vp and vi at "
                                           f"vctl, at {low_c:g} and {high_c:g} C, given to every band",
                        "vctl_v": "bias operating point of this run",
                        "rp_ohm, cp_pf, ci_pf": "loop filter run of this bench",
                        "if_ua, cf_pf": "fd_pump run of this bench, If as the mean of up and dn"}}


def acquisition(context, table):
    """Acquisition from both band edges on PRBS31, the RTL in Icarus around the model at this run's curves."""
    path = context.folder / "acquisition" / "curves.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1) + "\n")
    found = model_acquisition.run(path, context.folder / "acquisition")
    return model_acquisition.figures(found)


def vco_range(bands):
    """Low and high end of the unbroken range of bands that holds 8 GHz; the bench fails where none does."""
    try:
        return measure.vco_coverage([(code, min(a, b), max(a, b)) for code, a, b in bands], TARGET_HZ)
    except ValueError as error:
        ends = ", ".join(f"code {code} {a / 1e9:.4g} to {b / 1e9:.4g} GHz" for code, a, b in bands)
        raise spice.SimulationError(f"VCO coverage: {error} ({ends})") from None


def lock_point(bands, vctl):
    """(code, low, high, vf) of the band that holds 8 GHz nearest its middle, and the vf that gives 8 GHz there."""
    holding = [(code, a, b) for code, a, b in bands if a <= TARGET_HZ <= b]
    if not holding:
        raise spice.SimulationError(f"no band holds {TARGET_HZ / 1e9:g} GHz")
    code, low, high = min(holding, key=lambda band: abs((band[1] + band[2]) / 2 - TARGET_HZ))
    return code, low, high, vctl - VF_SWING + (TARGET_HZ - low) / ((high - low) / (2 * VF_SWING))


def nbias_track(context, vctl, code, vf):
    """The larger ring move, in MHz, for the bias reference moved by +1% and by -1% at the band and vf that hold 8 GHz.

    The bias block gets a supply of its own, whose quarter over R5 is the
    reference, so every nbias current moves by the same fraction.
    """
    ports = "\n".join(f"v{port} {port} 0 {volts:.6f}" for port, volts in (("vf", vf), ("vp", vctl), ("vi", vctl)))
    kick = spice.holds([("ring", "p0p", "{vcc-0.45}")], release=KICK_RELEASE)
    stop_ns = TRACK_SETTLE_NS + TRACK_MEASURE_NS
    analysis = (f".control\n{{optran}}\n{spice.tran(stop_ns * 1e-9, context.step_limit(TRACK_STEP_LIMIT))}\n"
                f"wrdata ring.txt v(cip)-v(cin)\n.endc")
    # the bias loop takes tens of ns to follow a step of its supply, so each level has its own operating point
    found = {}
    way = None
    for label, scale in (("nominal", 1.0), ("up", 1.01), ("down", 0.99)):
        name = f"ring_bias_{label}_c{code}"
        deck = ring_deck(code, f"{kick}\nvbias vbias 0 {{vdd*{scale:g}}}", analysis, ports, TRACK_METHOD)
        deck = deck.replace("xbias nbias vctl vcc vdd 0 bias", "xbias nbias vctl vcc vbias 0 bias")
        # the pure way's operating point put the ring 5 to 15 MHz above Newton's at tt, so every level takes
        # the nominal run's way
        _, folder, way = ring_run(context, name, deck, only=way)
        trace = measure.read_wrdata(folder / "ring.txt", ["clock"])
        rising = measure.crossings(trace["time"], trace["clock"], 0.0, +1)
        inside = rising[(rising >= TRACK_SETTLE_NS * 1e-9) & (rising <= stop_ns * 1e-9)]
        if len(inside) < 4:
            raise spice.SimulationError(f"{name}: the ring gave {len(inside)} edges after {TRACK_SETTLE_NS:.2f} ns")
        found[label] = (len(inside) - 1) / (inside[-1] - inside[0])
    return max(abs(found["up"] - found["nominal"]), abs(found["down"] - found["nominal"])) / 1e6


def model_bench(context):
    figures = {}
    vterm, vctl, nbias = operating_vterm(context)
    figures["vctl_v"] = vctl
    bands = vco_bands(context, vctl)
    for code, low, high in bands:
        figures[f"band{code}_low_ghz"] = low / 1e9
        figures[f"band{code}_high_ghz"] = high / 1e9
    low, high = vco_range(bands)
    figures["vco_low_ghz"] = low / 1e9
    figures["vco_high_ghz"] = high / 1e9

    figures["channel_loss_db"] = channel.channel_loss_db(context.folder / "channel")
    figures["input_cap_ff"] = input_capacitance(context)

    pulse, start = pulse_response(context, vterm)
    eye = model.pulse_response_eye(pulse, SAMPLES_PER_UI)
    figures["model_eye_height_mv"] = eye.height_v * 1e3
    figures["model_eye_width_ui"] = eye.width_ui
    figures["data_delay_ps"] = data_delay(pulse, start) * 1e12
    code, _, _, vf = lock_point(bands, vctl)
    up, down = pump_current(context, vctl)
    filter_parts = loop_filter(context, vctl)
    pump_parts = frequency_pump(context, vctl, nbias)
    preset = frequency_preset(context, vctl, nbias)
    drift_ppm, drift_ends = ring_drift(context, code)
    hold_v = hold_step(up, down, filter_parts["rp_ohm"])
    found = port_gains(context, vctl, code, vf, hold_v)
    gains = {key: found[key] for key in ("kp_hz_per_v", "ki_hz_per_v")}
    figures["hold_step_mv"] = hold_v * 1e3
    figures["hold_up_mhz"] = found["hold_up_hz"] / 1e6
    figures["hold_down_mhz"] = found["hold_down_hz"] / 1e6
    figures["kp_ghz_per_v"] = gains["kp_hz_per_v"] / 1e9
    figures["ki_mhz_per_v"] = gains["ki_hz_per_v"] / 1e6
    figures["nbias_track_mhz"] = nbias_track(context, vctl, code, vf)
    figures["icp_up_ua"], figures["icp_dn_ua"] = up * 1e6, down * 1e6
    figures["rp_ohm"] = filter_parts["rp_ohm"]
    figures["cp_pf"] = filter_parts["cp_f"] * 1e12
    figures["ci_pf"] = filter_parts["ci_f"] * 1e12
    params = {"pulse_v": pulse, "samples_per_ui": SAMPLES_PER_UI, "icp_a": (up + down) / 2, **gains, **filter_parts}
    figures["jtran_peaking_db"] = model.jtran_peaking_db(params)
    figures["jtol_10mhz_uipp"] = model.jtol_10mhz_uipp(params)
    figures["dither_uipp"] = model.dither_uipp(params)
    figures["if_up_ua"], figures["if_dn_ua"] = pump_parts["if_up_ua"], pump_parts["if_dn_ua"]
    figures["cf_pf"] = pump_parts["cf_pf"]
    figures["drift_band"] = float(code)
    for temperature, frequency in drift_ends.items():
        figures[f"drift_{'cold' if temperature < 0 else 'hot'}_ghz"] = frequency / 1e9
    figures["drift_ppm_per_k"] = drift_ppm
    figures["preset_wired"] = float(preset["wired"])
    figures["preset_level_mv"] = (preset["level_v"] - vctl) * 1e3
    figures["preset_low_ua"], figures["preset_high_ua"] = preset["low_ua"], preset["high_ua"]
    table = acquisition_curves(context, figures, vctl, filter_parts, pump_parts, (code, drift_ppm), preset)
    figures.update(acquisition(context, table))
    if context.corner == FLAGGED_CORNER:
        from waira import drawn_acquisition
        figures.update(drawn_acquisition.acquisition(context, table, vctl, nbias, hold_v))
    return figures
