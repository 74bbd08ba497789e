"""The full 1:64 demultiplexer in transistors: 16 Gb/s at the data samplers to the 64-bit word."""

import numpy as np

from waira import measure, prbs, spice

UI = 62.5e-12
CLOCK_HZ = 8e9
RUN_UI = 1100
DATA_START_NS = 2.0
# the word strobes begin after the first bits can have crossed the whole tree
WORD_SETTLE_NS = 12.0
WORD = [f"q{branch}_{bit}" for branch in range(8) for bit in range(8)]


def data_source(bits, context, delay):
    """16 Gb/s at collector level, 20 ps edges, through 50 ohm per side."""
    high, low = context.vcc, context.vcc - 0.3
    ramp = 20e-12 / 0.6
    points = {"p": [(0.0, low)], "n": [(0.0, high)]}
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
        f"xw{branch} o{branch} c2g clk_word " + " ".join(f"q{branch}_{bit}" for bit in range(8)) + f" vdd_word 0 cmos_demux8"
        for branch in range(8))
    vectors = ["v(c2g)", "v(clk_word)", *(f"v({name})" for name in WORD), "i(vvdd_word)", "i(vvcc)"]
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
        # dividers are held for the operating point only, since a static clock leaves them exactly balanced
        spice.holds([("div4", "xdmx.xdiv4.mp", "{vcc-0.3}"), ("div2", "xdmx.xdiv2.mp", "{vcc-0.3}")], release=1e-12),
        ".control", "{optran}", f"save {' '.join(vectors)}", f"tran 1p {stop * 1e9:.4f}n",
        f"wrdata demux.txt {' '.join(vectors)}", ".endc",
    ]), vectors


def demux_bench(context):
    bits = prbs.prbs31(RUN_UI)
    # data edges half a UI away from the clock source's crossings, plus the clock buffer's delay
    delay = DATA_START_NS * 1e-9 + 0.5 * UI + 15e-12
    stop = delay + RUN_UI * UI
    text, vectors = demux_deck(context, bits, delay, stop)
    _, folder = context.run_searching("demux_run", text)
    trace = measure.read_wrdata(folder / "demux.txt", vectors)
    time = trace["time"]
    half = context.vdd / 2

    words = measure.crossings(time, trace["v(clk_word)"], half, -1)
    words = words[words >= delay + WORD_SETTLE_NS * 1e-9]
    # output 8 * bit + branch carries sent bit 64 * word + 8 * bit + branch + offset
    order = [f"q{index % 8}_{index // 8}" for index in range(64)]
    streams = [list((np.interp(words, time, trace[f"v({name})"]) > half).astype(int)) for name in order]
    errors, compared, offset = measure.compare(bits, 0, streams, 64, len(bits) - 64, min_bits=512)
    window = (time >= words[0]) & (time <= words[-1])
    figures = {"errors": errors, "bits": compared, "word_offset": offset, "words": len(words),
               "idd_word_ma": 1e3 * float(-np.mean(trace["i(vvdd_word)"][window])),
               "icc_ma": 1e3 * float(-np.mean(trace["i(vvcc)"][window]))}
    return figures
