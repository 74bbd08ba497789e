"""The transistor lane: start state, trim, the PRBS7 run and its measurements."""

import math
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from waira import blocks, measure, netlist, plots, prbs, spice, tx
from waira.bench import HOT_C, HOT_WAYS, cpu_seconds

UI = 62.5e-12
STEP_LIMIT = 1e-12
# the word rows bind at tt alone, and their 32 bits need the whole run there
RUN_UI = 496
FIRST_UI = 128
# away from tt the run only has to give prbs_bits its 254 bits at the cml outputs (see the lane note), and its
# compared window starts once the loop has taken up the ring's self-heating after the release
SHORT_RUN_UI = 360
SHORT_FIRST_UI = 64
WORD_BITS = 32
SHORT_WORD_BITS = 16
CLOCK_HZ = 8e9
TARGET_HZ = 8e9
# the loop has to prove itself: the VCO starts this far below half the bit rate
START_OFFSET_HZ = -3e6
TRIM_TOLERANCE_HZ = 1e6
TRIM_STEPS = 4
# the model's ring runs read the band before self-heating settles, and on the settled ring its vf gave 8.5 MHz
# low (fast) to 46 MHz high (slow); the two trims that run side by side lie this far from it, so they bracket
TRIM_OFFSETS_HZ = (20e6, -60e6)
# the npn13G2 self-heating of the held operating point settles with about 1.5 ns after the release, and read
# from 4.5 ns the trim still left 2.7 MHz of it to the slow lane's loop (lane note)
TRIM_NS = 7.5
TRIM_MEASURE_NS = 1.0
DATA_START_NS = 2.0
# the transmitter is aligned on the free run's clk_q from here to the first data edge
ALIGN_START_NS = 1.0
# strobes start this far after the first bit, so every output's first sample holds a bit from 0 to 126
SETTLE_UI = 48
KICK_V = 0.15
FAST_START_WAY = "optran 0 0 0 200p 300n 0"
# the holds open over the transient's first picosecond
RELEASE_S = 1e-12
WORD_SETTLE_NS = 8.0
GROUPS = {
    "vcc_in": "input and ctle",
    "vcc_clk": "vco, band dac and clock buffers",
    "vcc_pd": "samplers, phase detector and pumps",
    "vcc_fd": "frequency detector and vi_mon",
    "vcc_dmx": "cml demultiplexer and dividers",
    "vcc_bias": "bias",
    "vdd_dmx": "converters and clock divider",
    "vdd_word": "one cmos 1:8 branch",
    "vdd_branch": "first stages of the other seven branches",
    "vdd_bias": "bias, cmos supply",
}
OUTPUTS = [f"o{index}" for index in range(8)]
# the CML tree delivers its eight streams bit-reversed: o7 carries the earliest bit of each group of eight
BIT_ORDER = ["o7", "o3", "o5", "o1", "o6", "o2", "o4", "o0"]
# the transistor cmos_demux8 takes o0
WORD_SOURCE = "o0"
WORD = [f"q{index}" for index in range(8)]
FLAGS = ["vi_low", "vi_high"]
PORTS = ("rxp rxn band0 band1 band2 pd_en fd_en vf_preset trim_up trim_dn " + " ".join(OUTPUTS) + " " + " ".join(WORD)
         + " c2g clk_word clk_logic datap datan clkip clkin clkqp clkqn vterm vf vp vi " + " ".join(FLAGS) + " "
         + " ".join(GROUPS) + " 0")
RING_NODE = "xlane.xcdr.p0p"
DIVIDER_NODES = ("xdiv4.mp", "xdiv2.mp")
DRIVER_NODE = "xlane.xdmx.xdrv.n1"
NBIAS = "xlane.nbias"


def progress(text):
    print(text, file=sys.stderr, flush=True)


class Steps:
    """Progress lines, each with the CPU and wall seconds spent since the one before."""

    def __init__(self):
        self.mark = cpu_seconds()
        self.wall = clock.monotonic()

    def done(self, text):
        now, wall = cpu_seconds(), clock.monotonic()
        progress(f"{text} ({now - self.mark:.0f} CPU-s, {wall - self.wall:.0f} s)")
        self.mark, self.wall = now, wall


def run_length(context):
    return RUN_UI if context.corner == "tt" else SHORT_RUN_UI


def first_ui(context):
    """First UI of the compared window."""
    return FIRST_UI if context.corner == "tt" else SHORT_FIRST_UI


def supplies():
    lines = []
    for name in GROUPS:
        level = "vdd" if name.startswith("vdd") else "vcc"
        lines.append(f"v{name} {name} 0 {{{level}}}")
    return "\n".join(lines) + "\n"


def flag_loads():
    """One logic input on each vi_mon flag, the inverter of the vi_mon_sweep bench on vdd_word."""
    lines = []
    for name in FLAGS:
        lines.append(f"xload_{name}_p logic_{name} {name} vdd_word vdd_word sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1")
        lines.append(f"xload_{name}_n logic_{name} {name} 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1")
    return "\n".join(lines) + "\n"


def controls(context, code, pd_en=1, fd_en=0):
    """Static cmos controls, each through 1 kohm."""
    levels = {"band0": code & 1, "band1": code >> 1 & 1, "band2": code >> 2 & 1,
              "pd_en": pd_en, "fd_en": fd_en, "vf_preset": 0, "trim_up": 0, "trim_dn": 0}
    lines = []
    for name, bit in levels.items():
        lines.append(f"vs_{name} s_{name} 0 {bit * context.vdd:g}")
        lines.append(f"rs_{name} s_{name} {name} 1k")
    return "\n".join(lines) + "\n"


def lane_deck(context, code, transmitter, analysis, extra=""):
    # klu: the same time points and crossings as the sparse solver, with less time in factor and solve
    return "\n".join([
        ".option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear klu",
        supplies(),
        controls(context, code),
        transmitter,
        "xch line_p line_n rxp rxn channel",
        f"xlane {PORTS} lane",
        flag_loads(),
        extra,
        analysis,
    ])


def idle_transmitter(vcm, first_bit):
    """The transmitter held at the pattern's first bit, so the lane run starts without a data edge."""
    return tx.source_lines([first_bit, first_bit], vcm, 0.0, "line_p", "line_n")


def holds(vf, vi, ring_volts, release=None):
    """Bench holds for the operating point: vf and vi on their capacitors, one ring node kicked low,
    each divider's master latch low and the clock driver's cross pair to one side, since a divider with a
    static clock and the cross pair each have an exactly balanced solution that ngspice then cannot leave.
    With release (seconds) every hold opens at that time of the transient."""
    pins = [("vf", "vf", f"{vf:.6f}"), ("vi", "vi", f"{vi:.6f}"), ("ring", RING_NODE, f"{ring_volts:.4f}"),
            ("drv", DRIVER_NODE, "{vdd}")]
    dividers = ["vhold_div hold_div 0 {vcc-0.3}"]
    dividers += [f"shold_{index} xlane.xdmx.{node} hold_div hold_on 0 hold" for index, node in enumerate(DIVIDER_NODES)]
    return "\n".join([spice.holds(pins, release), *dividers])


def fine_start(context):
    """Whether the whole lane's pseudo-transient starts with fine steps: above 100 C, and at the ff process,
    where the 1 ns steps sent an npn13G2's self-heating to NaN and then ran for many minutes without an end."""
    return float(context.params["temp"]) > HOT_C or context.params["process"] == "ff"


def fine_ways(context):
    """The fine pseudo-transients in the order tried: at ff 200 ps steps found the lane's operating point
    in 113 CPU-s against 413 for 50 ps, while at 125 C they took longer than 50 ps (lane note)."""
    if context.params["process"] == "ff" and float(context.params["temp"]) <= HOT_C:
        return (FAST_START_WAY, *HOT_WAYS)
    return HOT_WAYS


def operating_point(context, code, vf, vi, vcm, ring_volts, first_bit):
    """DC operating point of the whole lane, found by ngspice's transient operating point.

    Newton and source stepping fail on the whole lane because hundreds of
    self-heated npn13G2 diverge together from a zero start; a pseudo-transient
    of 300 ns in 1 ns steps settles every node, the slow nbias net included.
    Above 100 C it takes 50 ps steps and at ff 200 ps steps (fine_ways).
    """
    analysis = ".control\n{optran}\nop\nprint all > op_nodes.txt\n.endc"
    _, folder = context.run_searching("lane_op", lane_deck(context, code, idle_transmitter(vcm, first_bit), analysis,
                                                                holds(vf, vi, ring_volts)),
                                      hot_first=True, fine_first=fine_start(context), fine_ways=fine_ways(context))
    return netlist.read_print_all(folder / "op_nodes.txt")


def held_run(context, name, code, transmitter, analysis, vf, vi, ring_volts):
    """A transient that finds the held operating point itself and releases the holds as it starts.

    Restoring the operating point as .ic cost more than finding it again:
    ngspice clears the matrix row of every .ic node in each iteration of the
    initial solution, about 2.4 s an iteration with the 1559 design nodes,
    and at 125 C that solution needs dynamic gmin stepping (253 iterations).
    The deck is the operating point's own, so every run of the bench starts
    from the same point.
    """
    body = lane_deck(context, code, transmitter, analysis, holds(vf, vi, ring_volts, release=RELEASE_S))
    return context.run_searching(name, body, hot_first=True, fine_first=fine_start(context), fine_ways=fine_ways(context))


def stress(context, voltages):
    text = "".join(path.read_text() for path in context.netlist_files()) + f"xlane {PORTS} lane\n"
    return netlist.stress(netlist.flatten(text, "xlane"), voltages)


CLOCK_I = "v(clkip)-v(clkin)"
CLOCK_Q = "v(clkqp)-v(clkqn)"
DATA = "v(datap)-v(datan)"


def free_run(context, name, code, vf, vi, vcm, first_bit, ring_volts):
    """The lane's own VCO and loads running free from the operating point, the transmitter held."""
    analysis = (f".control\n{{optran}}\nsave clkip clkin clkqp clkqn datap datan\n"
                f"{spice.tran(TRIM_NS * 1e-9, context.step_limit(STEP_LIMIT))}\nrusage all\n"
                f"wrdata clocks.txt {CLOCK_I} {CLOCK_Q} {DATA}\n.endc")
    _, folder = held_run(context, name, code, idle_transmitter(vcm, first_bit), analysis, vf, vi, ring_volts)
    return measure.read_wrdata(folder / "clocks.txt", [CLOCK_I, CLOCK_Q, DATA])


def frequency(time, clock, start):
    rising = measure.crossings(time, clock, 0.0, +1)
    rising = rising[rising >= start]
    if len(rising) < 8:
        raise spice.SimulationError(f"the ring gave {len(rising)} clock edges after {start * 1e9:.1f} ns")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def trim(context, code, vf, kf, vi, vcm, first_bit, ring_volts, target, steps):
    """Step vf until the free-running lane is within TRIM_TOLERANCE_HZ of the target.

    The first two runs go side by side, TRIM_OFFSETS_HZ from the start
    state's vf on the ring's Kf. A target between them is taken on their line
    without a further run; otherwise a third run takes the lane's own slope
    through both.
    """
    def run(item):
        step, volts = item
        trace = free_run(context, f"trim{step}", code, volts, vi, vcm, first_bit, ring_volts)
        return volts, frequency(trace["time"], trace[CLOCK_I], (TRIM_NS - TRIM_MEASURE_NS) * 1e-9), trace

    def line(runs):
        return "; ".join(f"vf {volts:.5f} V gives {measured / 1e9:.5f} GHz" for volts, measured, _ in runs)

    # two at once on the critical path
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(run, [(step, vf + offset / kf) for step, offset in enumerate(TRIM_OFFSETS_HZ)]))
    steps.done(f"trims 0 and 1: {line(runs)} against {target / 1e9:.5f}")

    # a target between the two is taken on their line, and the lane run's start on their weighted traces
    (vf_a, f_a, trace_a), (vf_b, f_b, trace_b) = runs
    for volts, measured, trace in runs:
        if abs(measured - target) < TRIM_TOLERANCE_HZ:
            return volts, measured, trace, [(entry[0], entry[1]) for entry in runs]
    if min(f_a, f_b) < target < max(f_a, f_b):
        weight = (target - f_a) / (f_b - f_a)
        volts = vf_a + weight * (vf_b - vf_a)
        progress(f"vf {volts:.5f} V taken between trims 0 and 1 (weight {weight:.3f})")
        return volts, target, mixed_run(trace_a, trace_b, weight), [(entry[0], entry[1]) for entry in runs]

    checked = len(runs)
    while True:
        if len(runs) >= TRIM_STEPS:
            raise spice.SimulationError(f"vf trim did not reach {target / 1e9:.4f} GHz in {TRIM_STEPS} runs: "
                                        f"{[(entry[0], entry[1]) for entry in runs]}")
        (vf_a, f_a, _), (vf_b, f_b, _) = runs[-2:]
        slope = (f_b - f_a) / (vf_b - vf_a)
        if slope > 0:
            kf = slope
        runs.append(run((len(runs), vf_b + (target - f_b) / kf)))
        steps.done(f"trim {len(runs) - 1}: {line(runs[-1:])} against {target / 1e9:.5f}")
        for volts, measured, trace in runs[checked:]:
            if abs(measured - target) < TRIM_TOLERANCE_HZ:
                return volts, measured, trace, [(entry[0], entry[1]) for entry in runs]
        checked = len(runs)


def mixed_run(first, second, weight):
    """Free run at a vf between two trims: each vector weighted on the first run's time points.

    The two runs start from the same operating point and part by a picosecond or
    two before the data, so a crossing of the mix lies at the weighted mean of
    theirs.
    """
    if not 0 <= weight <= 1:
        raise ValueError(f"weight {weight:g} lies outside the two runs")
    time = np.asarray(first["time"], dtype=float)
    mixed = {"time": time}
    for name in (CLOCK_I, CLOCK_Q, DATA):
        mixed[name] = (1 - weight) * np.asarray(first[name]) + weight * np.interp(time, second["time"], second[name])
    return mixed


def transmitter_delay(time, clock_q, data_delay, start):
    """Transmitter delay that brings its bit boundaries to the sampler input at clk_q crossings.

    The free run is the lane run itself until the first data edge arrives, so
    its clk_q crossings before that edge, carried on at their mean period,
    hold for the lane.
    """
    crossings = measure.crossings(time, clock_q, 0.0, 0)
    crossings = crossings[(crossings >= ALIGN_START_NS * 1e-9) & (crossings <= start)]
    if crossings.size < 4:
        raise ValueError(f"clk_q crosses {crossings.size} times from {ALIGN_START_NS:g} ns to the data")
    half_period = float(np.mean(np.diff(crossings)))
    first_arrival = start + data_delay
    count = math.ceil((first_arrival - crossings[-1]) / half_period)
    return crossings[-1] + count * half_period - data_delay


def gains_done(run):
    if run.exception() is None:
        gains = run.result()
        progress(f"port gains: Kp {gains['kp_hz_per_v'] / 1e9:.4f} GHz/V, Ki {gains['ki_hz_per_v'] / 1e6:.3f} MHz/V, "
                 f"hold +{gains['hold_up_hz'] / 1e6:.2f} and -{gains['hold_down_hz'] / 1e6:.2f} MHz")


def lane_bench(context, tx_shift_ui=0.0, vf_offset=0.0, plot=None):
    figures = {}
    steps = Steps()
    target = TARGET_HZ + START_OFFSET_HZ
    run_ui = run_length(context)
    bits = prbs.prbs7(run_ui)
    start = blocks.start_state(context, target)
    code, vf, kf, vctl, vterm = start["code"], start["vf"], start["kf"], start["vctl"], start["vterm"]
    figures["band_code"] = code
    figures["model_vf_v"] = vf
    steps.done(f"start state: band {code}, vf {vf:.5f} V, Kf {kf / 1e9:.3f} GHz/V")

    # port gains and proportional hold of the ring beside the rest of the bench, which needs them only for its figures
    up, down = blocks.pump_current(context, vctl)
    hold_v = blocks.hold_step(up, down, blocks.loop_filter(context, vctl)["rp_ohm"])
    ring_volts = context.vcc - 0.3 - KICK_V
    side = ThreadPoolExecutor(max_workers=1)
    gains_run = side.submit(blocks.port_gains, context, vctl, code, vf, hold_v)
    gains_run.add_done_callback(gains_done)
    voltages = operating_point(context, code, vf, vctl, vterm, ring_volts, bits[0])
    rules = stress(context, voltages)
    for key in ("vce_max_v", "vbc_max_v", "mos_stress_v"):
        figures[key] = rules[key]
    vterm = voltages["vterm"]
    steps.done(f"operating point: vce_max {rules['vce_max_v']:.3f} V, mos_stress {rules['mos_stress_v']:.3f} V")

    # vf trim on the lane's own VCO
    vf, trimmed, free, history = trim(context, code, vf, kf, vctl, vterm, bits[0], ring_volts, target, steps)
    figures["trim_runs"] = len(history)
    figures["free_run_ghz"] = trimmed / 1e9
    vf += vf_offset
    figures["vf_v"] = vf

    # transmitter aligned to clk_q
    data_delay = start["data_delay"]
    delay = transmitter_delay(free["time"], free[CLOCK_Q], data_delay, DATA_START_NS * 1e-9) + tx_shift_ui * UI
    stop = delay + run_ui * UI + data_delay
    vectors = [*LANE_VECTORS, CLOCK_Q, "v(vf)"]
    # save takes node and branch names, not expressions
    saved = ["datap", "datan", "clkip", "clkin", "clkqp", "clkqn", *OUTPUTS, "c2g", *WORD, "clk_word", "vf", "vp",
             "vi", NBIAS, *FLAGS, *(f"v{name}#branch" for name in GROUPS)]
    analysis = (f".control\n{{optran}}\nsave {' '.join(saved)}\n{spice.tran(stop, context.step_limit(STEP_LIMIT))}\n"
                f"rusage all\nwrdata lane.txt {' '.join(vectors)}\n.endc")
    transmitter = tx.source_lines(bits, vterm, delay, "line_p", "line_n")
    _, folder = held_run(context, "lane_run", code, transmitter, analysis, vf, vctl, ring_volts)
    trace = measure.read_wrdata(folder / "lane.txt", vectors)
    steps.done(f"lane run: {run_ui} UI from {delay * 1e9:.4f} ns, {len(trace['time'])} time points")

    gains = gains_run.result()
    side.shutdown()
    kp, ki = gains["kp_hz_per_v"], gains["ki_hz_per_v"]
    figures["hold_up_mhz"] = gains["hold_up_hz"] / 1e6
    figures["hold_down_mhz"] = gains["hold_down_hz"] / 1e6

    # the accepted trim is the lane run itself until the first data edge
    if vf_offset == 0:
        data_mv, clock_ps = launch_difference(free, trace)
        figures["launch_data_mv"] = data_mv
        figures["launch_clock_ps"] = clock_ps
        progress(f"last trim against lane run, 0 to {DATA_START_NS:g} ns: datap - datan within {data_mv:.3f} mV, "
                 f"clk_q crossings within {clock_ps:.3f} ps")

    figures.update(measure_lane(context, trace, bits, delay, data_delay, (vctl, kp, ki)))
    if plot:
        window_start = delay + first_ui(context) * UI + data_delay
        sampling = measure.crossings(trace["time"], trace[CLOCK_I], 0.0, 0)
        plots.eye_png(trace["time"], trace[DATA], sampling[sampling >= window_start], UI, plot,
                      f"lane at {context.corner}, schematic: sampler input, UI {first_ui(context)} to {run_ui}")
    progress(f"held less unheld {figures['held_offset_mhz'] - figures['unheld_offset_mhz']:+.2f} MHz against "
             f"{(TARGET_HZ - trimmed) / 1e6:+.2f} MHz from the trimmed free run to 8 GHz")
    figures["model_eye_error_pct"] = 100 * abs(start["model_eye_height_mv"] - figures["eye_height_mv"]) / abs(figures["eye_height_mv"])
    steps.done(f"figures: {figures['errors']} errors in {figures['bits']} bits, eye {figures['eye_height_mv']:.1f} mV "
               f"{figures['eye_width_ui']:.3f} UI, drift {figures['phase_drift_ui']:+.4f} UI, "
               f"held {figures['held_offset_mhz']:+.2f} MHz, unheld {figures['unheld_offset_mhz']:+.2f} MHz, "
               f"nbias drift {figures['nbias_drift_mv']:+.3f} mV, energy {figures['energy_pj']:.2f} pJ/bit")
    return figures


def launch_difference(free, trace):
    """Largest difference of datap - datan (mV) and of the clk_q crossings (ps) from 0 to DATA_START_NS."""
    data, clock = measure.launch_difference((free["time"], free[DATA], free[CLOCK_Q]),
                                            (trace["time"], trace[DATA], trace[CLOCK_Q]), DATA_START_NS * 1e-9)
    return data * 1e3, clock * 1e12


LANE_VECTORS = [DATA, CLOCK_I, *(f"v({name})" for name in OUTPUTS), "v(c2g)", *(f"v({name})" for name in WORD),
                "v(clk_word)", "v(vp)", "v(vi)", f"v({NBIAS})", *(f"v({name})" for name in FLAGS),
                *(f"i(v{name})" for name in GROUPS)]


def measure_lane(context, trace, bits, delay, data_delay, gains):
    """The lane run's figures; gains is (vctl, Kp, Ki) of the ring at the run's band and vf."""
    missing = [name for name in ["time", *LANE_VECTORS] if name not in trace]
    if missing:
        raise ValueError(f"the lane run wrote no {', '.join(missing)}")
    figures = {}
    time = trace["time"]
    first = first_ui(context)
    window_start = delay + first * UI + data_delay
    window = time >= window_start

    # eye at the sampler input on the data sampler's own clock, folded by the bits sent
    sampling = measure.crossings(time, trace[CLOCK_I], 0.0, 0)
    sampling = sampling[(sampling >= window_start) & (sampling <= time[-1] - UI)]
    data = trace[DATA]
    samples = np.interp(sampling, time, data)
    sent, _ = measure.sampler_latency(sampling, samples, bits, delay + data_delay, UI)
    folded = measure.eye(time[window], data[window], sampling, UI, bits=[bits[index] for index in sent])
    figures["eye_height_mv"] = folded["eye_height"] * 1e3
    figures["eye_width_ui"] = folded["eye_width"]
    data_crossings = measure.crossings(time[window], data[window], 0.0, 0)
    figures["phase_drift_ui"] = measure.phase_drift_ui(sampling, data_crossings, UI)
    vi = trace["v(vi)"]
    figures["vi_rise_mv"] = 1e3 * (vi[-1] - np.interp(window_start, time, vi))

    # offset the loop held and the drift it did not, over the compared window
    vctl, kp, ki = gains
    span = (window_start, time[-1])
    figures["held_offset_mhz"] = measure.held_offset_hz(time, trace["v(vp)"], vi, vctl, kp, ki, span) / 1e6
    figures["unheld_offset_mhz"] = measure.unheld_offset_hz(figures["phase_drift_ui"], (sampling[0], sampling[-1]), UI,
                                                            CLOCK_HZ) / 1e6
    slope, _ = measure.line_fit(time, trace[f"v({NBIAS})"], *span)
    figures["nbias_drift_mv"] = 1e3 * slope * (span[1] - span[0])

    # vi_mon flags, read at vdd/2 as the logic sees them
    for name in FLAGS:
        figures[f"{name}_fraction"] = measure.high_fraction(time, trace[f"v({name})"], context.vdd / 2, span)

    # bits at the cml 1:8 outputs, read mid-bit on the 2 GHz cmos clock
    half = context.vdd / 2
    strobes = measure.crossings(time, trace["v(c2g)"], half, +1)
    strobes = strobes[strobes >= delay + SETTLE_UI * UI]
    if strobes.size == 0:
        raise ValueError(f"c2g has no rising edge after UI {SETTLE_UI}")
    streams = [list((np.interp(strobes, time, trace[f"v({name})"]) > half).astype(int)) for name in BIT_ORDER]
    errors, compared, offset = measure.compare(bits, first, streams, 8, 126)
    figures["errors_cml"] = errors
    figures["bits"] = compared
    # first UI from which every bit that reached the cml outputs was right, the earliest ones included
    wrong = measure.error_indices(bits, 0, streams, 8, offset)
    figures["first_clean_ui"] = wrong[-1] + 1 if wrong else offset
    for name, stream in zip(BIT_ORDER, streams):
        figures[f"samples_{name}"] = len(stream)

    # the transistor cmos word, read on the falling edge of clk_word
    words = measure.crossings(time, trace["v(clk_word)"], half, -1)
    # the word holds o0's bits of about 8 ns earlier, so its strobes start that much after o0's
    words = words[words >= strobes[0] + WORD_SETTLE_NS * 1e-9]
    if words.size == 0:
        raise ValueError("clk_word has no falling edge in the compared window")
    word_streams = [list((np.interp(words, time, trace[f"v({name})"]) > half).astype(int)) for name in WORD]
    source = offset + BIT_ORDER.index(WORD_SOURCE)
    first_word_bit = -(-(first - source) // 8)
    least = WORD_BITS if context.corner == "tt" else SHORT_WORD_BITS
    word_errors, word_bits, _ = measure.compare(bits[source::8], first_word_bit, word_streams, 8, 126, min_bits=least)
    figures["errors_word"] = word_errors
    figures["word_bits"] = word_bits
    figures["errors"] = errors + word_errors

    # energy over the compared window: the seven branches the lane does not simulate draw what the simulated one draws
    span = (window_start, time[-1])
    groups = {}
    for name in GROUPS:
        volts = context.vdd if name.startswith("vdd") else context.vcc
        groups[name] = (volts, (time, -trace[f"i(v{name})"]))
        figures[f"i_{name}_ma"] = 1e3 * measure.energy_pj({name: (1.0, groups[name][1])}, span, 1e12)
    # the seven first stages are already inside the eight word branches
    del groups["vdd_branch"]
    volts, (times, current) = groups["vdd_word"]
    groups["vdd_word"] = (volts, (times, 8 * current))
    figures["energy_pj"] = measure.energy_pj(groups, span, 16e9)
    return figures
