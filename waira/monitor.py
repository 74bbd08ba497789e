"""The monitor bench: a short front end at the lane's loads, recorded, then the monitor latch scanned on the recording."""

import numpy as np

from waira import blocks, measure, prbs, spice, tx
from waira.lane import Steps

UI = 62.5e-12
STEP_LIMIT = 1e-12
CODES = 64
STEP_V = 6.25e-3
# the latch sees this fraction of the bus (rppd units, 3 of 4), so a code moves the bus threshold by STEP_V / FRACTION
FRACTION = 0.75
# offset binary: code 31 and code 32 lie half a step either side of zero
MID_CODE = 31.5
LOW_CENTRE, HIGH_CENTRE = 31, 32
TX_DELAY = 0.25e-9
# two PRBS7 periods after the first UI, so the clk_i rising instants meet every bit of the pattern
RUN_UI = 300
FIRST_UI = 32
# the scan runs start this many UI ahead of the first sampling instant, to settle the latches
SCAN_SETTLE_UI = 3
# the ctle's collector load, which drives the data bus
BUS_OHM = 37.5
CLOCK_OHM = 10.0
# the monitor's own pin currents in the front end, which the scan adds back over BUS_OHM
BUS_CURRENTS = {"v(datap)": "i(vmonp)", "v(datan)": "i(vmonn)"}
SOURCE_VECTORS = ["v(datap)", "v(datan)", "v(clkip)", "v(clkin)"]
TABLE = "recording_table.txt"
# monitor latch read late in its hold phase; the data sampler's slave read while it holds
MONITOR_READ_S = 0.8 * UI
SAMPLER_READ_S = 1.6 * UI
# one probe a side a round: each probe costs a monitor for the whole recording
PROBES = 1
ROUNDS = 7
RECORDED = ["v(datap)", "v(datan)", "v(clkip)", "v(clkin)", "v(d0p)-v(d0n)", "i(vmonp)", "i(vmonn)"]


def threshold_v(code):
    """Bus-referred threshold of a monitor code, offset binary."""
    return (code - MID_CODE) * STEP_V / FRACTION


def predicted_codes(lowest_one, highest_zero):
    """Codes next to the eye edges that the nominal step predicts: (low, low + 1, high - 1, high).

    high is the lowest code whose threshold lies above the lowest one, and
    low the highest code whose threshold lies below the highest zero.
    """
    if not lowest_one > highest_zero:
        raise ValueError(f"no eye: lowest one {lowest_one * 1e3:+.1f} mV, highest zero {highest_zero * 1e3:+.1f} mV")
    bus_step = STEP_V / FRACTION
    high = int(np.floor(lowest_one / bus_step + MID_CODE)) + 1
    low = int(np.ceil(highest_zero / bus_step + MID_CODE)) - 1
    high = min(max(high, HIGH_CENTRE + 1), CODES - 1)
    low = max(min(low, LOW_CENTRE - 1), 0)
    return low, low + 1, high - 1, high


def rising_instants(time, clock, start, stop):
    found = measure.crossings(time, clock, 0.0, +1)
    found = found[(found >= start) & (found <= stop)]
    if found.size < 2:
        raise ValueError(f"clk_i rises {found.size} times between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return found


def decisions(time, wave, instants, read_after):
    """Each latch decision as a bool, read read_after seconds after its sampling instant."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.size < 2 or time.shape != wave.shape:
        raise ValueError("a decision waveform needs one value at each time point")
    reads = np.asarray(instants, dtype=float) + read_after
    if reads.size == 0 or reads[0] < time[0] or reads[-1] > time[-1]:
        raise ValueError("decision reads fall outside the waveform")
    return np.interp(reads, time, wave) > 0


def mismatch_count(reference, monitor):
    reference, monitor = np.asarray(reference, dtype=bool), np.asarray(monitor, dtype=bool)
    if reference.size == 0 or reference.shape != monitor.shape:
        raise ValueError(f"{monitor.size} monitor decisions against {reference.size} data decisions")
    return int(np.sum(reference != monitor))


def probes_between(clean, failing, count):
    """Up to count codes spread evenly strictly between clean and failing."""
    inside = np.arange(min(clean, failing) + 1, max(clean, failing))
    if inside.size <= count:
        return [int(code) for code in inside]
    picks = np.linspace(0, inside.size - 1, count + 2)[1:-1]
    return sorted({int(inside[int(round(pick))]) for pick in picks})


def transistor_eye_v(time, data, instants, sent_bits):
    """Inner eye of the recording at the sampling instants, folded by the bits sent there."""
    found = measure.eye(time, data, instants, UI, bits=list(sent_bits))
    return float(found["eye_height"])


def scan_edges(count_at, guess=(), probes=PROBES, rounds=ROUNDS):
    """Codes where mismatches start below and above the centre, as (low, high, counts).

    count_at(codes) returns {code: mismatches}. high is the lowest code from
    HIGH_CENTRE up with mismatches and low the highest from LOW_CENTRE down,
    each found next to a code measured clean. The first round takes the codes
    in guess, or the range's ends and one probe a side without one. Every
    later round halves each open interval with up to probes codes, and takes
    a range end that is still needed. The search fails after rounds.
    """
    counts = {}
    for round_index in range(rounds):
        if round_index == 0 and guess:
            wanted = {int(code) for code in guess}
            if not all(0 <= code < CODES for code in wanted):
                raise ValueError(f"guessed codes {sorted(wanted)} lie outside 0 to {CODES - 1}")
        else:
            wanted = {0, CODES - 1} if round_index == 0 else set()
            high_clean, high_failing, low_clean, low_failing = bounds(counts)
            if high_failing == CODES:
                wanted.add(CODES - 1)
            if low_failing == -1:
                wanted.add(0)
            wanted |= set(probes_between(high_clean, high_failing, probes))
            wanted |= set(probes_between(low_clean, low_failing, probes))
        wanted -= counts.keys()
        found = count_at(sorted(wanted))
        if set(found) != wanted:
            raise ValueError(f"mismatch counts came back for codes {sorted(found)}, not {sorted(wanted)}")
        counts.update({int(code): int(value) for code, value in found.items()})
        if counts.get(CODES - 1) == 0:
            raise ValueError(f"no mismatches up to code {CODES - 1}: the eye's top lies above the DAC's range")
        if counts.get(0) == 0:
            raise ValueError("no mismatches down to code 0: the eye's bottom lies below the DAC's range")

        high_clean, high_failing, low_clean, low_failing = bounds(counts)
        if high_failing == HIGH_CENTRE or low_failing == LOW_CENTRE:
            raise ValueError(f"mismatches at the centre codes: no eye to scan ({dict(sorted(counts.items()))})")
        clean = [code for code, value in counts.items() if not value]
        if any(code > high_failing or code < low_failing for code in clean):
            raise ValueError(f"mismatches do not grow away from the centre: {dict(sorted(counts.items()))}")
        if high_failing - high_clean == 1 and low_clean - low_failing == 1:
            return low_failing, high_failing, counts
    raise ValueError(f"the scan did not close on both edges in {rounds} rounds: {dict(sorted(counts.items()))}")


def bounds(counts):
    """(high clean, high failing, low clean, low failing) codes known so far, a failing one past the range if none."""
    high_failing = min((code for code, value in counts.items() if value and code >= HIGH_CENTRE), default=CODES)
    low_failing = max((code for code, value in counts.items() if value and code <= LOW_CENTRE), default=-1)
    high_clean = max((code for code, value in counts.items() if not value and HIGH_CENTRE <= code < high_failing),
                     default=HIGH_CENTRE - 1)
    low_clean = min((code for code, value in counts.items() if not value and low_failing < code <= LOW_CENTRE),
                    default=LOW_CENTRE + 1)
    return high_clean, high_failing, low_clean, low_failing


def scanned_height_v(low, high):
    """Bus eye height between the two thresholds half a step inside the first mismatching codes.

    The DAC moves the latch's threshold by STEP_V a code, so the difference is
    read on the bus by dividing by FRACTION.
    """
    if not 0 <= low < high < CODES:
        raise ValueError(f"codes {low} and {high} are no eye edges")
    return ((high - 0.5) - (low + 0.5)) * STEP_V / FRACTION


def clock_lines(name, node_p, node_n, rising, level, swing, ohm):
    """A half-rate differential clock, 20 ps edges through ohm, rising through zero at rising + k 125 ps."""
    period = 2 * UI
    start = (rising - 10e-12) % period
    lines = []
    for side, node, first, second in (("p", node_p, -swing, swing), ("n", node_n, swing, -swing)):
        lines.append(f"v{name}{side} {name}{side}_s 0 pulse({{{level}{first:+g}}} {{{level}{second:+g}}} "
                     f"{start * 1e12:.4f}p 20p 20p {UI * 1e12 - 20:.4f}p {period * 1e12:g}p)")
        lines.append(f"r{name}{side} {name}{side}_s {node} {ohm:g}")
    return lines


def front_end_deck(context, bits, vterm, data_delay, stop):
    """Transmitter, channel, pads, ctle and every load the lane puts on the data bus, with bench clocks."""
    rising = TX_DELAY + data_delay + 0.5 * UI
    clocks = clock_lines("cki", "clkip", "clkin", rising, "vcc-1.0", 0.15, 50)
    clocks += clock_lines("ckq", "clkqp", "clkqn", rising - 0.5 * UI, "vcc-1.0", 0.15, 50)
    # ring phases for the frequency detector, 45 degrees apart at collector level
    for index in range(4):
        clocks += clock_lines(f"ph{index}", f"p{index}p", f"p{index}n", rising + index * UI / 4, "vcc-0.15", 0.15, 100)
    transmitter = tx.source_lines(bits, vterm, TX_DELAY, "line_p", "line_n")
    saved = "datap datan clkip clkin d0p d0n vmonp#branch vmonn#branch"
    return f"""
{blocks.front_end_head(transmitter)}{chr(10).join(clocks)}
xsd0 datap datan clkip clkin d0p d0n nbias vcc 0 sampler
xsd1 datap datan clkin clkip d1p d1n nbias vcc 0 sampler
xse0 datap datan clkqp clkqn e0p e0n nbias vcc 0 sampler
xse1 datap datan clkqn clkqp e1p e1n nbias vcc 0 sampler
xfd p0p p0n p1p p1n p2p p2n p3p p3n datap datan fupp fupn fdnp fdnn nbias vcc 0 fd
* monitor held at code 0, as in the lane, its pin currents recorded
vcode code 0 0
vmonp datap mon_dp 0
vmonn datan mon_dn 0
xmon mon_dp mon_dn clkip clkin code code code code code code monp monn nbias vcc vdd 0 monitor
.control
{{optran}}
save {saved}
{spice.tran(stop, context.step_limit(STEP_LIMIT))}
rusage all
wrdata recording.txt {' '.join(RECORDED)}
.endc
"""


def source_table(recording, stop, start=0.0):
    """Sources for a scan latch on a 1 ps grid from start, as lines of a filesource table.

    The bus columns are the recorded node voltages plus the monitor's recorded
    pin current over BUS_OHM, so a latch fed through BUS_OHM sees the bus as
    recorded. The monitor draws the same bus current at every code. The
    table's time starts at zero, so a scan run's time t is the recording's
    start + t.
    """
    grid = np.arange(start, stop, 1e-12)
    columns = []
    for vector in SOURCE_VECTORS:
        wave = recording[vector]
        if vector in BUS_CURRENTS:
            wave = wave + BUS_OHM * recording[BUS_CURRENTS[vector]]
        columns.append(np.interp(grid, recording["time"], wave))
    return "".join(f"{time - start:.6e} " + " ".join(f"{column[index]:.6f}" for column in columns) + "\n"
                   for index, time in enumerate(grid))


def scan_deck(context, codes, stop):
    """Monitor latches at the given codes, each fed from the recorded table through its own source resistance."""
    lines = [".option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear",
             "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "vmon vcc vcc_mon 0",
             "xbias nbias vctl vcc vdd 0 bias", "vhigh high 0 {vdd}", "vlow low 0 0",
             # a pwl source puts a breakpoint on every corner, which multiplied the steps; the table sets none
             f'.model recorded filesource (file="{TABLE}" amploffset=[0 0 0 0] amplscale=[1 1 1 1] '
             "timeoffset=0 timescale=1 timerelative=false amplstep=false)",
             "arecorded %v([sdp sdn scp scn]) recorded"]
    saved = []
    for code in codes:
        lines += [f"rdp{code} sdp dp{code} {BUS_OHM:g}", f"rdn{code} sdn dn{code} {BUS_OHM:g}",
                  f"rcp{code} scp cp{code} {CLOCK_OHM:g}", f"rcn{code} scn cn{code} {CLOCK_OHM:g}"]
        levels = " ".join("high" if code >> bit & 1 else "low" for bit in range(6))
        lines.append(f"xmon{code} dp{code} dn{code} cp{code} cn{code} {levels} qp{code} qn{code} nbias vcc_mon vdd 0 monitor")
        # a sampler stands for the retiming stage behind the latch
        lines.append(f"xnext{code} qp{code} qn{code} cp{code} cn{code} np{code} nn{code} nbias vcc 0 sampler")
        saved += [f"qp{code}", f"qn{code}"]
    vectors = [f"v(qp{code})-v(qn{code})" for code in codes]
    lines += [".control", "{optran}", f"save {' '.join(saved)} vmon#branch",
              spice.tran(stop, context.step_limit(STEP_LIMIT)), "rusage all",
              f"wrdata scan.txt {' '.join(vectors)} i(vmon)", ".endc"]
    return "\n".join(lines) + "\n", vectors


def scaled(recording, scale):
    """The recording with datap - datan scaled about its common mode, for characterisation away from signoff."""
    if not scale > 0:
        raise ValueError(f"a data scale must be positive, not {scale}")
    common = (recording["v(datap)"] + recording["v(datan)"]) / 2
    difference = recording["v(datap)"] - recording["v(datan)"]
    result = dict(recording)
    result["v(datap)"] = common + scale * difference / 2
    result["v(datan)"] = common - scale * difference / 2
    return result


def monitor_bench(context, scale=1.0):
    figures = {}
    steps = Steps()
    vterm, _, _ = blocks.operating_vterm(context)
    pulse, start = blocks.pulse_response(context, vterm)
    data_delay = blocks.data_delay(pulse, start)
    figures["data_delay_ps"] = data_delay * 1e12
    steps.done(f"pulse response: data delay {data_delay * 1e12:.2f} ps")

    # the front end at the lane's loads over two PRBS7 periods
    bits = prbs.prbs7(RUN_UI)
    stop = TX_DELAY + data_delay + (RUN_UI + 1) * UI
    # the pure transient operating point first: Newton failed on this deck and on the scan's at tt
    _, folder = context.run_searching("front_end", front_end_deck(context, bits, vterm, data_delay, stop))
    recording = measure.read_wrdata(folder / "recording.txt", RECORDED)
    steps.done(f"front end: {RUN_UI} UI, {len(recording['time'])} time points")
    if scale != 1.0:
        recording = scaled(recording, scale)
        figures["data_scale"] = scale

    time = recording["time"]
    clock = recording["v(clkip)"] - recording["v(clkin)"]
    data = recording["v(datap)"] - recording["v(datan)"]
    first = TX_DELAY + data_delay + FIRST_UI * UI
    instants = rising_instants(time, clock, first, time[-1] - 2 * UI)
    samples = np.interp(instants, time, data)
    sent, wrong = measure.sampler_latency(instants, samples, bits, TX_DELAY + data_delay, UI)
    window = time >= first - UI
    eye = transistor_eye_v(time[window], data[window], instants, [bits[index] for index in sent])
    figures["transistor_height_mv"] = eye * 1e3
    figures["pattern_positions"] = len({int(index) % 127 for index in sent})
    reference = decisions(time, recording["v(d0p)-v(d0n)"], instants, SAMPLER_READ_S)
    figures["sampler_errors"] = int(np.sum(reference != (np.asarray(bits)[sent] == 1)))
    figures["decisions"] = len(instants)
    ones = samples[np.asarray(bits)[sent] == 1]
    zeros = samples[np.asarray(bits)[sent] == 0]
    steps.done(f"transistor eye {eye * 1e3:.1f} mV at the clk_i rising instants: lowest one {ones.min() * 1e3:+.1f} mV, "
               f"highest zero {zeros.max() * 1e3:+.1f} mV, against thresholds of {threshold_v(0) * 1e3:+.1f} to "
               f"{threshold_v(CODES - 1) * 1e3:+.1f} mV")

    runs = []
    # the scan runs cover the sampling instants only, from a few UI ahead of the first
    scan_start = instants[0] - SCAN_SETTLE_UI * UI
    scan_stop = instants[-1] + UI
    table = source_table(recording, scan_stop, scan_start)

    def count_at(codes):
        if not codes:
            return {}
        body, vectors = scan_deck(context, codes, scan_stop - scan_start)
        (context.folder / f"scan{len(runs)}").mkdir(parents=True, exist_ok=True)
        (context.folder / f"scan{len(runs)}" / TABLE).write_text(table)
        _, scan_folder = context.run_searching(f"scan{len(runs)}", body, fine_first=True)
        trace = measure.read_wrdata(scan_folder / "scan.txt", [*vectors, "i(vmon)"])
        runs.append(float(np.mean(trace["i(vmon)"])) / len(codes))
        found = {code: mismatch_count(reference, decisions(trace["time"], trace[vector], instants - scan_start,
                                                           MONITOR_READ_S))
                 for code, vector in zip(codes, vectors)}
        steps.done(f"scan {len(runs) - 1}: " + ", ".join(f"code {code} {count}" for code, count in found.items()))
        return found

    # the first round takes the codes that the nominal step puts next to each edge, and checks them
    guess = predicted_codes(ones.min(), zeros.max())
    low, high, counts = scan_edges(count_at, guess)
    figures["low_code"] = low
    figures["high_code"] = high
    figures["scanned_height_mv"] = scanned_height_v(low, high) * 1e3
    figures["eye_error_mv"] = abs(figures["scanned_height_mv"] - figures["transistor_height_mv"])
    figures["scan_runs"] = len(runs)
    figures["codes_scanned"] = len(counts)
    figures["monitor_vcc_ma"] = 1e3 * float(np.mean(runs))
    steps.done(f"scan: codes {low} and {high}, scanned {figures['scanned_height_mv']:.1f} mV against "
               f"{figures['transistor_height_mv']:.1f} mV ({figures['sampler_errors']} sampler errors "
               f"in {figures['decisions']} decisions, {wrong} against the bits sent)")
    return figures
