"""The transistor lane: start state, trim, the 800 UI PRBS7 run and its measurements."""

import math

import numpy as np

from waira import blocks, measure, netlist, prbs, spice, tx

UI = 62.5e-12
RUN_UI = 800
FIRST_UI = 256
TARGET_HZ = 8e9
# the loop has to prove itself: the VCO starts this far below half the bit rate
START_OFFSET_HZ = -3e6
TRIM_TOLERANCE_HZ = 1e6
TRIM_STEPS = 4
TRIM_NS = 10.0
START_NS = 2.0
SETTLE_UI = 130
GROUPS = {
    "vcc_in": "input and ctle",
    "vcc_clk": "vco, band dac and clock buffers",
    "vcc_pd": "samplers, phase detector and pumps",
    "vcc_fd": "frequency detector",
    "vcc_dmx": "cml demultiplexer and dividers",
    "vcc_bias": "bias",
    "vdd_dmx": "converters and clock divider",
    "vdd_word": "one cmos 1:8 branch",
    "vdd_bias": "bias, cmos supply",
}
OUTPUTS = [f"o{index}" for index in range(8)]
WORD = [f"q{index}" for index in range(8)]
PORTS = ("rxp rxn band0 band1 band2 pd_en fd_en trim_up trim_dn " + " ".join(OUTPUTS) + " " + " ".join(WORD)
         + " c2g clk_word clk_logic datap datan clkip clkin clkqp clkqn vterm vf vp vi " + " ".join(GROUPS) + " 0")


def supplies(context):
    lines = []
    for name in GROUPS:
        level = "vdd" if name.startswith("vdd") else "vcc"
        lines.append(f"v{name} {name} 0 {{{level}}}")
    return "\n".join(lines) + "\n"


def controls(context, code, pd_en=1, fd_en=0):
    """Static cmos controls, each through 1 kohm."""
    levels = {"band0": code & 1, "band1": code >> 1 & 1, "band2": code >> 2 & 1,
              "pd_en": pd_en, "fd_en": fd_en, "trim_up": 0, "trim_dn": 0}
    lines = []
    for name, bit in levels.items():
        lines.append(f"vs_{name} s_{name} 0 {bit * context.vdd:g}")
        lines.append(f"rs_{name} s_{name} {name} 1k")
    return "\n".join(lines) + "\n"


def lane_deck(context, code, transmitter, analysis, initial=""):
    return "\n".join([
        ".option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear",
        supplies(context),
        controls(context, code),
        transmitter,
        "xch tx_p tx_n rxp rxn channel",
        f"xlane {PORTS} lane",
        initial,
        analysis,
    ])


def idle_transmitter(vcm):
    """The transmitter held at a zero, so the lane sees no data edge."""
    return tx.source_lines([0, 0], vcm, 0.0, "tx_p", "tx_n")


def operating_point(context, code, vf, vi, vcm):
    """DC operating point of the whole lane: node voltages and device stress."""
    initial = f".ic v(vf)={vf:.6f} v(vi)={vi:.6f}"
    analysis = ".control\nop\nprint all > op_nodes.txt\n.endc"
    _, folder = context.run("lane_op", lane_deck(context, code, idle_transmitter(vcm), analysis, initial))
    voltages = netlist.read_print_all(folder / "op_nodes.txt")
    text = "".join(path.read_text() for path in context.netlist_files()) + f"xlane {PORTS} lane\n"
    devices = netlist.flatten(text, "xlane")
    stress = netlist.stress(devices, voltages)
    return voltages, stress


def kick(vcm):
    return ".ic v(xlane.xcdr.p0p)={:.4f}".format(vcm)


def free_run(context, name, code, vf, vi, vcm, ring_node_volts, stop_ns):
    """The lane's own VCO and loads running free from the operating point, data idle."""
    initial = f".ic v(vf)={vf:.6f} v(vi)={vi:.6f} v(xlane.xcdr.p0p)={ring_node_volts:.4f}"
    analysis = (f".control\ntran 0.5p {stop_ns}n 0 0.5p\n"
                "wrdata clocks.txt v(clkip)-v(clkin) v(clkqp)-v(clkqn)\n.endc")
    _, folder = context.run(name, lane_deck(context, code, idle_transmitter(vcm), analysis, initial))
    names = ["clock_i", "clock_q"]
    trace = measure.read_wrdata(folder / "clocks.txt", names)
    return trace["time"], trace["clock_i"], trace["clock_q"]


def frequency(time, clock, start):
    rising = measure.crossings(time, clock, 0.0, +1)
    rising = rising[rising >= start]
    if len(rising) < 8:
        raise spice.SimulationError(f"the ring gave {len(rising)} clock edges after {start * 1e9:.1f} ns")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def trim(context, code, vf, kf, vi, vcm, ring_node_volts, target):
    """Step vf until the free-running lane is within TRIM_TOLERANCE_HZ of the target."""
    history = []
    for step in range(TRIM_STEPS):
        time, clock_i, clock_q = free_run(context, f"trim{step}", code, vf, vi, vcm, ring_node_volts, TRIM_NS)
        measured = frequency(time, clock_i, TRIM_NS * 1e-9 / 2)
        history.append((vf, measured))
        if abs(measured - target) < TRIM_TOLERANCE_HZ:
            return vf, measured, (time, clock_i, clock_q), history
        if len(history) >= 2 and history[-1][0] != history[-2][0]:
            slope = (history[-1][1] - history[-2][1]) / (history[-1][0] - history[-2][0])
            if slope > 0:
                kf = slope
        vf += (target - measured) / kf
    raise spice.SimulationError(f"vf trim did not reach {target / 1e9:.4f} GHz within {TRIM_STEPS} runs: {history}")


def transmitter_delay(clock_q_time, clock_q, channel_delay, start):
    """Delay of the transmitter's bit boundaries so that they reach the sampler input at clk_q crossings."""
    crossings = measure.crossings(clock_q_time, clock_q, 0.0, 0)
    crossings = crossings[crossings >= clock_q_time[-1] / 2]
    period = 2 * np.mean(np.diff(crossings))
    first = crossings[-1]
    ahead = start + channel_delay
    # clk_q crossings go on every half period past the free run's end
    count = math.ceil((ahead - first) / (period / 2))
    aligned = first + count * period / 2
    return aligned - channel_delay, period / 2


def lane_bench(context, tx_shift_ui=0.0, vf_offset=0.0):
    figures = {}
    start = blocks.start_state(context, TARGET_HZ + START_OFFSET_HZ)
    code, vf, kf, vctl = start["code"], start["vf"], start["kf"], start["vctl"]
    figures["band_code"] = code

    # operating point and device stress
    voltages, stress = operating_point(context, code, vf, vctl, start["vterm"])
    vterm = voltages["vterm"]
    voltages, stress = operating_point(context, code, vf, vctl, vterm)
    figures["vce_max_v"] = stress["vce_max_v"]
    figures["vbc_max_v"] = stress["vbc_max_v"]
    figures["mos_stress_v"] = stress["mos_stress_v"]
    ring_kick = voltages["xlane.xcdr.p0p"] - 0.1

    # vf trim on the lane's own VCO
    vf, trimmed, (time, clock_i, clock_q), history = trim(
        context, code, vf, kf, vctl, vterm, ring_kick, TARGET_HZ + START_OFFSET_HZ)
    figures["trim_runs"] = len(history)
    figures["vf_v"] = vf
    figures["free_run_ghz"] = trimmed / 1e9
    vf += vf_offset

    # transmitter aligned to clk_q
    channel_delay = start["channel_delay"]
    delay, half_period = transmitter_delay(time, clock_q, channel_delay, START_NS * 1e-9)
    delay += tx_shift_ui * UI
    bits = prbs.prbs7(RUN_UI)
    stop = delay + RUN_UI * UI + channel_delay
    vectors = ["v(datap)-v(datan)", "v(clkip)-v(clkin)", *(f"v({name})" for name in OUTPUTS), "v(c2g)",
               *(f"v({name})" for name in WORD), "v(clk_word)", "v(vf)", "v(vp)", "v(vi)",
               *(f"i(v{name})" for name in GROUPS)]
    initial = f".ic v(vf)={vf:.6f} v(vi)={vctl:.6f} v(xlane.xcdr.p0p)={ring_kick:.4f}"
    analysis = (f".control\nsave {' '.join(vectors)}\ntran 0.5p {stop * 1e9:.4f}n 0 0.5p\n"
                f"wrdata lane.txt {' '.join(vectors)}\n.endc")
    transmitter = tx.source_lines(bits, vterm, delay, "tx_p", "tx_n")
    _, folder = context.run("lane_run", lane_deck(context, code, transmitter, analysis, initial))
    trace = measure.read_wrdata(folder / "lane.txt", vectors)
    time = trace["time"]

    figures.update(measure_lane(context, time, trace, bits, delay, channel_delay))
    figures["model_eye_error_pct"] = 100 * abs(start["model_eye_height_mv"] - figures["eye_height_mv"]) / figures["eye_height_mv"]
    return figures


def measure_lane(context, time, trace, bits, delay, channel_delay):
    figures = {}
    window_start = delay + FIRST_UI * UI + channel_delay
    window = (time >= window_start)

    # eye at the sampler input on the data sampler's own clock
    sampling = measure.crossings(time, trace["v(clkip)-v(clkin)"], 0.0, 0)
    sampling = sampling[sampling >= window_start]
    sampling = sampling[sampling <= time[-1] - UI]
    data = trace["v(datap)-v(datan)"]
    folded = measure.eye(time[window], data[window], sampling, UI)
    figures["eye_height_mv"] = folded["eye_height"] * 1e3
    figures["eye_width_ui"] = folded["eye_width"]
    data_crossings = measure.crossings(time[window], data[window], 0.0, 0)
    figures["phase_drift_ui"] = measure.phase_drift_ui(sampling, data_crossings, UI)
    vi = trace["v(vi)"]
    figures["vi_rise_mv"] = 1e3 * (vi[-1] - np.interp(window_start, time, vi))

    # bits at the cml 1:8 outputs, read mid-bit on the 2 GHz cmos clock
    half = context.vdd / 2
    # strobes start SETTLE_UI after the first bit, so every output's first sample holds a bit
    # from 0 to 126 and PRBS7 cannot alias
    strobes = measure.crossings(time, trace["v(c2g)"], half, +1)
    strobes = strobes[strobes >= delay + SETTLE_UI * UI]
    streams = [list((np.interp(strobes, time, trace[f"v({name})"]) > half).astype(int)) for name in OUTPUTS]
    errors, compared, offset = measure.compare(bits, FIRST_UI, streams, 8, 126)
    figures["errors"] = errors
    figures["bits"] = compared
    for index, stream in enumerate(streams):
        figures[f"bits_o{index}"] = len(stream)

    # the transistor cmos word, read on the falling edge of clk_word
    words = measure.crossings(time, trace["v(clk_word)"], half, -1)
    words = words[words >= delay + SETTLE_UI * UI]
    word_streams = [list((np.interp(words, time, trace[f"v({name})"]) > half).astype(int)) for name in WORD]
    first_word_bit = -(-(FIRST_UI - offset) // 8)
    word_errors, word_bits, _ = measure.compare(bits[offset::8], first_word_bit, word_streams, 8, 126, min_bits=32)
    figures["word_errors"] = word_errors
    figures["word_bits"] = word_bits
    figures["errors"] += word_errors

    # energy over the compared window: the seven other branches count as the transistor one
    groups = {}
    for name in GROUPS:
        volts = context.vdd if name.startswith("vdd") else context.vcc
        groups[name] = (volts, (time, -trace[f"i(v{name})"]))
    span = (window_start, time[-1])
    for name in GROUPS:
        figures[f"i_{name}_ma"] = 1e3 * measure.energy_pj({name: (1.0, groups[name][1])}, span, 1.0) * 1e-12
    # the seven cmos branches that the lane loads but does not simulate draw what the simulated one draws
    volts, (times, current) = groups["vdd_word"]
    groups["vdd_word"] = (volts, (times, 8 * current))
    figures["energy_pj"] = measure.energy_pj(groups, span, 16e9)
    return figures
