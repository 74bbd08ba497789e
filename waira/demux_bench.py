"""The full 1:64 demultiplexer in transistors: 16 Gb/s at the data samplers to the 64-bit word."""

import math

import numpy as np

from waira import measure, prbs, spice

UI = 62.5e-12
CLOCK_HZ = 8e9
WORD_PERIOD = 64 * UI
# compared with 1 ps in the CML demultiplexer note; 5 ps stops on a NaN in an npn13G2 thermal node
STEP_LIMIT = "4p"
DATA_START_NS = 0.5
# the sine clock crosses half a UI after each multiple of the UI, and clk_buf delays it 5.8 ps more than
# the data source delays the data at tt, so bit boundaries reach the sampler pins half a UI from clkip crossings
DATA_SHIFT = 5.8e-12
# a word is read at least this long after its first bit is sent (6.8 to 7.1 ns over the corners)
LATENCY_NS = 9.0
# the first compared bits reach the cmos_demux8 inputs about 4.5 ns after the first bit is sent
MARGINS_FROM_NS = 4.0
MIN_BITS = 512
WORDS = MIN_BITS // 64
# each group of eight bits leaves the CML tree on o7 o3 o5 o1 o6 o2 o4 o0, earliest first
BIT_ORDER = [7, 3, 5, 1, 6, 2, 4, 0]
WORD = [f"q{branch}_{bit}" for branch in range(8) for bit in range(8)]
SUPPLIES = {"icc_ma": "i(vvcc)", "idd_ma": "i(vvdd)", "idd_word_ma": "i(vvdd_word)"}
# each branch's din and the shift register clock inside it, for the first stage's margins
FIRST_STAGE = [(f"v(o{branch})", f"v(xw{branch}.ck)") for branch in range(8)]
VECTORS = ["v(c2g)", "v(clk_word)", *(f"v({name})" for name in WORD), *SUPPLIES.values(),
           *(name for pair in FIRST_STAGE for name in pair)]


def data_source(bits, context, delay):
    """16 Gb/s at collector level, 20 ps edges, through 50 ohm per side."""
    high, low = context.vcc, context.vcc - 0.3
    ramp = 20e-12 / 0.6
    points = {"p": [(0.0, high if bits[0] else low)], "n": [(0.0, low if bits[0] else high)]}
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = delay + index * UI
            for side, one, zero in (("p", high, low), ("n", low, high)):
                before, after = (one, zero) if bits[index - 1] else (zero, one)
                points[side] += [(boundary - ramp / 2, before), (boundary + ramp / 2, after)]
    lines = []
    for side in "pn":
        pairs = " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points[side])
        lines.append(f"vdata_{side} src_{side} 0 pwl({pairs})")
        lines.append(f"rdata_{side} src_{side} d{side} 50")
    return "\n".join(lines)


def demux_deck(context, bits, delay, stop):
    branches = "\n".join(
        f"xw{branch} o{branch} c2g clk_word " + " ".join(f"q{branch}_{bit}" for bit in range(8)) + " vdd_word 0 cmos_demux8"
        for branch in range(8))
    saved = ["c2g", "clk_word", *WORD, "vvcc#branch", "vvdd#branch", "vvdd_word#branch",
             *(f"o{branch}" for branch in range(8)), *(f"xw{branch}.ck" for branch in range(8))]
    return "\n".join([
        ".option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear",
        "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvdd_word vdd_word 0 {vdd}",
        "xbias nbias vctl vcc vdd 0 bias",
        # bench clock: a sine at collector level behind 50 ohm into the lane's own clock buffer
        f"vclk_p ck_p 0 sin({{vcc-0.15}} 0.15 {CLOCK_HZ:g} 0 0 90)", f"vclk_n ck_n 0 sin({{vcc-0.15}} -0.15 {CLOCK_HZ:g} 0 0 90)",
        "rclk_p ck_p ckb_p 50", "rclk_n ck_n ckb_n 50",
        "xbufi ckb_p ckb_n clkip clkin nbias vcc 0 clk_buf",
        data_source(bits, context, delay),
        "xsd0 dp dn clkip clkin d0p d0n nbias vcc 0 sampler",
        "xsd1 dp dn clkin clkip d1p d1n nbias vcc 0 sampler",
        "xdmx d0p d0n d1p d1n clkip clkin o0 o1 o2 o3 o4 o5 o6 o7 c2g nbias vcc vdd 0 demux_cml",
        "xdiv c2g clk_word clk_logic vdd 0 cmos_clkdiv",
        branches,
        # dividers and the clock driver's cross pair are held for the operating point only, since a static
        # clock leaves them exactly balanced
        spice.holds([("div4", "xdmx.xdiv4.mp", "{vcc-0.3}"), ("div2", "xdmx.xdiv2.mp", "{vcc-0.3}"),
                     ("drv", "xdmx.xdrv.n1", "{vdd}")], release=1e-12),
        ".control", "{optran}", f"save {' '.join(saved)}", f"tran 1p {stop * 1e9:.4f}n 0 {STEP_LIMIT}",
        f"wrdata demux.txt {' '.join(VECTORS)}", ".endc",
    ])


def run_length(delay):
    """Bits to send and the stop time that hold WORDS word reads from LATENCY_NS after the first bit."""
    stop = delay + LATENCY_NS * 1e-9 + (WORDS + 1 / 16) * WORD_PERIOD
    return math.ceil((stop - delay) / UI), stop


def demux_bench(context):
    delay = DATA_START_NS * 1e-9 + DATA_SHIFT
    count, stop = run_length(delay)
    bits = prbs.prbs31(count)
    _, folder = context.run_searching("demux_run", demux_deck(context, bits, delay, stop), hot_first=True)
    try:
        trace = measure.read_wrdata(folder / "demux.txt", VECTORS)
        return measure_demux(trace, bits, delay, context.vdd)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"demux run: {error}") from None


def measure_demux(trace, bits, delay, vdd):
    """Errors at the 64-bit word, read on the clk_word falling edge, and the supply currents.

    Bit k leaves the source at delay + k UI. Words are read from LATENCY_NS
    after the first bit, so every word holds sent bits.
    """
    missing = [name for name in ["time", *VECTORS] if name not in trace]
    if missing:
        raise ValueError(f"no vector {', '.join(missing)} in the demux run")
    time = trace["time"]
    half = vdd / 2

    words = measure.crossings(time, trace["v(clk_word)"], half, -1)
    words = words[words >= delay + LATENCY_NS * 1e-9]
    if len(words) == 0:
        raise ValueError("no clk_word falling edge after the latency")

    # q{b}_{j} of word w carries sent bit 64 w + 8 j + BIT_ORDER.index(b) + offset
    order = [f"v(q{BIT_ORDER[index % 8]}_{index // 8})" for index in range(64)]
    streams = [list((np.interp(words, time, trace[name]) > half).astype(int)) for name in order]
    errors, compared, offset = measure.compare(bits, 0, streams, 64, len(bits) - 64, min_bits=MIN_BITS)
    figures = {"errors": errors, "bits": compared, "word_offset": offset, "words": len(words),
               "latency_ns": 1e9 * (words[0] - delay - offset * UI)}

    start = delay + MARGINS_FROM_NS * 1e-9
    setup, hold = zip(*(first_stage_margins(time, trace[din], trace[clock], half, start)
                        for din, clock in FIRST_STAGE))
    figures["din_setup_ps"] = 1e12 * min(setup)
    figures["din_hold_ps"] = 1e12 * min(hold)

    window = (words[0], words[-1])
    for name, vector in SUPPLIES.items():
        figures[name] = 1e3 * measure.energy_pj({name: (1.0, (time, -trace[vector]))}, window, 1e12)
    return figures


def first_stage_margins(time, din, clock, threshold, start):
    """Worst setup and hold of a branch's input stage: din crossings before and after each clock rise.

    Only clock rises after start with a din crossing on each side count.
    """
    rises = measure.crossings(time, clock, threshold, 1)
    rises = rises[rises >= start]
    changes = measure.crossings(time, din, threshold, 0)
    if len(changes) < 2:
        raise ValueError("din does not change")
    rises = rises[(rises > changes[0]) & (rises < changes[-1])]
    if len(rises) == 0:
        raise ValueError("no clock rise between din changes")
    after = np.searchsorted(changes, rises)
    return float(np.min(rises - changes[after - 1])), float(np.min(changes[after] - rises))
