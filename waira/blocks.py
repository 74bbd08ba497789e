"""Block benches through signoff's header and cells, and the model built from them."""

import numpy as np

from waira import channel, measure, model, prbs, spice, tx

UI = 62.5e-12
TARGET_HZ = 8e9
SAMPLES_PER_UI = 32
PULSE_LEAD_UI = 12
PULSE_TAIL_UI = 24
CODES = range(8)
# vf travel about vctl; the ends of each band are read there
VF_SWING = 0.2
RING_NS = 3.0
RING_MEASURE_NS = 1.5


def front_end(context, transmitter, stop_ns, name):
    """Transmitter, channel, pads, bias and ctle, with the data bus loaded by the real sampler and fd inputs."""
    clock = "\n".join(f"vck{index} ck{index} 0 {{vcc-1.0{sign}0.15}}" for index, sign in enumerate("+-"))
    phases = "\n".join(f"vph{index} ph{index} 0 {{vcc-{0.3 * (index % 2):.1f}}}" for index in range(2))
    body = f"""
.option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
{transmitter}
xch tx_p tx_n rxp rxn channel
xbias nbias vctl vcc vdd 0 bias
xrx rxp rxn vterm vcc 0 rx_input
xctle rxp rxn datap datan nbias vcc 0 ctle
{clock}
{phases}
xs0 datap datan ck0 ck1 s0p s0n nbias vcc 0 sampler
xs1 datap datan ck1 ck0 s1p s1n nbias vcc 0 sampler
xs2 datap datan ck0 ck1 s2p s2n nbias vcc 0 sampler
xs3 datap datan ck1 ck0 s3p s3n nbias vcc 0 sampler
xfd ph0 ph1 ph0 ph1 ph0 ph1 ph0 ph1 datap datan fup fun fdp fdn nbias vcc 0 fd
.control
tran 0.5p {stop_ns:.4f}n 0 0.5p
wrdata front.txt v(datap)-v(datan)
print v(vterm)[0] > vterm.txt
.endc
"""
    _, folder = context.run(name, body)
    trace = measure.read_wrdata(folder / "front.txt", ["data"])
    return trace["time"], trace["data"]


def operating_vterm(context):
    body = """
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias nbias vctl vcc vdd 0 bias
xrx rxp rxn vterm vcc 0 rx_input
.control
op
let vterm_v = v(vterm)
let vctl_v = v(vctl)
print vterm_v vctl_v
.endc
"""
    values, _ = context.run("bias_op", body, ["vterm_v", "vctl_v"])
    return values["vterm_v"], values["vctl_v"]


def pulse_response(context, vterm):
    """One-UI pulse at the sampler input: the response to a single one minus the response to zeros."""
    count = PULSE_LEAD_UI + 1 + PULSE_TAIL_UI
    zeros = [0] * count
    single = list(zeros)
    single[PULSE_LEAD_UI] = 1
    delay = 0.5e-9
    stop_ns = (delay + count * UI) * 1e9
    runs = []
    for name, bits in (("pulse_zero", zeros), ("pulse_one", single)):
        runs.append(front_end(context, tx.source_lines(bits, vterm, delay, "tx_p", "tx_n"), stop_ns, name))
    grid = delay + np.arange(0, count * SAMPLES_PER_UI) * UI / SAMPLES_PER_UI
    quiet = np.interp(grid, *runs[0])
    pulse = np.interp(grid, *runs[1]) - quiet
    start = PULSE_LEAD_UI * SAMPLES_PER_UI
    return pulse, start


def data_delay(pulse, start, bits=None):
    """Mean delay from the transmitter's bit boundaries to the data crossings at the sampler input.

    The wave of a PRBS7 run is built from the pulse by superposition, so it
    holds the same crossings as the transistor front end where that is linear.
    """
    bits = bits or prbs.prbs7(254)
    length = len(bits) * SAMPLES_PER_UI + pulse.size
    wave = np.zeros(length)
    for index, bit in enumerate(bits):
        if bit:
            wave[index * SAMPLES_PER_UI:index * SAMPLES_PER_UI + pulse.size] += pulse
    wave -= 0.5 * pulse.sum() / SAMPLES_PER_UI
    times = np.arange(length) / SAMPLES_PER_UI
    settled = times > 2 * PULSE_LEAD_UI + 20
    found = measure.crossings(times[settled], wave[settled], 0.0, 0) - start / SAMPLES_PER_UI
    phases = (found + 0.5) % 1.0 - 0.5
    whole = np.round(np.median(found - phases))
    return (whole + float(np.mean(phases))) * UI


def ring_deck(code, vf, vctl, stop_ns):
    """The VCO with its band DAC and its real loads: both clock buffers and the frequency detector."""
    bits = [(code >> index) & 1 for index in range(3)]
    bands = "\n".join(f"vb{index} b{index} 0 {bit}*{{vdd}}" for index, bit in enumerate(bits))
    return f"""
.option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
xbias nbias vctl vcc vdd 0 bias
{bands}
vvf vf 0 {vf:.6f}
vvp vp 0 {vctl:.6f}
vvi vi 0 {vctl:.6f}
vdp dp 0 {{vcc}}
vdn dn 0 {{vcc-0.3}}
xvco vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vcc 0 vco
xband b0 b1 b2 iband nbias vcc vdd 0 band_dac
xbufi p0p p0n cip cin nbias vcc 0 clk_buf
xbufq p2p p2n cqp cqn nbias vcc 0 clk_buf
xfd p0p p0n p1p p1n p2p p2n p3p p3n dp dn fup fun fdp fdn nbias vcc 0 fd
.ic v(p0p)={{vcc-0.3}} v(p0n)={{vcc}}
.control
tran 0.5p {stop_ns}n 0 0.5p
wrdata ring.txt v(cip)-v(cin)
.endc
"""


def ring_frequency(context, code, vf, vctl):
    name = f"ring_c{code}_vf{vf:.4f}"
    _, folder = context.run(name, ring_deck(code, vf, vctl, RING_NS))
    trace = measure.read_wrdata(folder / "ring.txt", ["clock"])
    rising = measure.crossings(trace["time"], trace["clock"], 0.0, +1)
    rising = rising[rising >= (RING_NS - RING_MEASURE_NS) * 1e-9]
    if len(rising) < 4:
        raise spice.SimulationError(f"{name}: the ring did not oscillate")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def vco_bands(context, vctl):
    """[(code, f at vctl - VF_SWING, f at vctl + VF_SWING)] for every band code."""
    points = [(code, vctl + sign * VF_SWING) for code in CODES for sign in (-1, +1)]
    with_pool = context.run_many_calls(lambda point: ring_frequency(context, point[0], point[1], vctl), points)
    return [(code, with_pool[2 * code], with_pool[2 * code + 1]) for code in CODES]


def start_state(context, target):
    """Band code, vf, Kf and the front end's figures that the lane starts from."""
    vterm, vctl = operating_vterm(context)
    bands = vco_bands(context, vctl)
    reaching = [(code, low, high) for code, low, high in bands if low <= target <= high]
    if not reaching:
        raise spice.SimulationError(f"no band reaches {target / 1e9:.3f} GHz: {bands}")
    # the band whose reach is most nearly centred on the target
    code, low, high = min(reaching, key=lambda band: abs((band[1] + band[2]) / 2 - target))
    kf = (high - low) / (2 * VF_SWING)
    vf = vctl - VF_SWING + (target - low) / kf
    pulse, start = pulse_response(context, vterm)
    return {"code": code, "vf": vf, "kf": kf, "vctl": vctl, "vterm": vterm,
            "channel_delay": data_delay(pulse, start),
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
alter ip ac = 0
alter in ac = 1
ac lin 1 8e9 8e9
let input_cap_n_ff = 1e15 * imag(1 / v(padn)) / (2 * pi * 8e9)
print input_cap_p_ff input_cap_n_ff
.endc
"""
    values, _ = context.run("input_cap", body, ["input_cap_p_ff", "input_cap_n_ff"])
    return min(values["input_cap_p_ff"], values["input_cap_n_ff"])


def model_bench(context):
    figures = {}
    vterm, vctl = operating_vterm(context)
    bands = vco_bands(context, vctl)
    for code, low, high in bands:
        figures[f"band{code}_low_ghz"] = low / 1e9
        figures[f"band{code}_high_ghz"] = high / 1e9
    try:
        low, high = measure.vco_coverage([(code, min(a, b), max(a, b)) for code, a, b in bands], TARGET_HZ)
    except ValueError:
        # no band holds 8 GHz: the figures say so and both rows fail
        low, high = TARGET_HZ, TARGET_HZ
    figures["vco_low_ghz"] = low / 1e9
    figures["vco_high_ghz"] = high / 1e9

    figures["channel_loss_db"] = channel.channel_loss_db(context.folder / "channel")
    figures["input_cap_ff"] = input_capacitance(context)

    pulse, start = pulse_response(context, vterm)
    eye = model.pulse_response_eye(pulse, SAMPLES_PER_UI)
    figures["model_eye_height_mv"] = eye.height_v * 1e3
    figures["model_eye_width_ui"] = eye.width_ui
    figures["data_delay_ps"] = data_delay(pulse, start) * 1e12
    params = {"pulse_v": pulse, "samples_per_ui": SAMPLES_PER_UI}
    figures["jtran_peaking_db"] = model.jtran_peaking_db(params)
    figures["jtol_10mhz_uipp"] = model.jtol_10mhz_uipp(params)
    figures["dither_uipp"] = model.dither_uipp(params)
    return figures
