"""The whole lane running free from its operating point with the data idle, and its slow nodes in 1 ns windows."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from waira import blocks, lane, measure, prbs, spice  # noqa: E402
from waira.bench import Context, cpu_seconds  # noqa: E402

WINDOW_NS = 1.0
RUN_NS = 16.0
CLOCK = "v(clkip)-v(clkin)"
# one npn13G2 of each kind; each kit subcircuit's net t carries its temperature rise in kelvin
THERMAL = {
    "dt_ring_k": "xlane.xcdr.xvco.xqm0a.t",
    "dt_ring_tail_k": "xlane.xcdr.xvco.xqcm0.t",
    "dt_bias_k": "xlane.xbias.xq1.t",
    "dt_band_qs_k": "xlane.xcdr.xband.xqs.t",
    "dt_band_qp_k": "xlane.xcdr.xband.xqp.t",
}
NODES = {
    "nbias_v": "xlane.nbias",
    "vctl_v": "xlane.vctl",
    "vf_v": "vf",
    "vp_v": "vp",
    "vi_v": "vi",
    "iband_node_v": "xlane.xcdr.iband",
    "band_offset_v": "xlane.xcdr.xband.no",
    "band_unit_v": "xlane.xcdr.xband.np",
    "band_vcas_v": "xlane.xcdr.xband.vcas",
    "vco_yf_v": "xlane.xcdr.xvco.yf",
    "vco_sl_v": "xlane.xcdr.xvco.sl",
    "vco_pt_v": "xlane.xcdr.xvco.pt",
    "vco_vcas_v": "xlane.xcdr.xvco.vcas",
    **THERMAL,
}
# band_dac's sinks into iband: three switched units and the offset (QC3)
SINKS = {f"i_band{index}": f"@q.xlane.xcdr.xband.xqc{index}.qnpn13g2[ic]" for index in range(4)}


def vectors():
    return [CLOCK, *(f"v({node})" for node in NODES.values()), *SINKS.values()]


def saved():
    return ["clkip", "clkin", *NODES.values(), *SINKS.values()]


def windows(time, columns, clock, width, stop):
    """Ring frequency and the time mean of every column in each window of width from 0 to stop.

    The frequency counts rising clock crossings inside the window, so it
    holds whole periods only.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.size < 2 or clock.shape != time.shape:
        raise ValueError("the run needs one time and one clock value a sample")
    if not (np.all(np.isfinite(time)) and np.all(np.diff(time) > 0)):
        raise ValueError("the run's time is unordered or non-finite")
    if time[0] > 0 or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"the run spans {time[0]:.4g} to {time[-1]:.4g} s, short of {stop:.4g} s")
    count = int(round(stop / width))
    if count < 1 or abs(count * width - stop) > 1e-6 * width:
        raise ValueError(f"{stop:.4g} s is not a whole number of {width:.4g} s windows")
    rising = measure.crossings(time, clock, 0.0, +1)
    rows = []
    for index in range(count):
        start, end = index * width, (index + 1) * width
        edges = rising[(rising >= start) & (rising < end)]
        if len(edges) < 3:
            raise ValueError(f"{len(edges)} clock edges from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
        row = {"start_ns": start * 1e9, "ring_hz": (len(edges) - 1) / (edges[-1] - edges[0])}
        grid = np.linspace(start, end, 2001)
        for name, values in columns.items():
            values = np.asarray(values, dtype=float)
            if values.shape != time.shape or not np.all(np.isfinite(values)):
                raise ValueError(f"{name}: missing or non-finite samples")
            row[name] = float(np.trapezoid(np.interp(grid, time, values), grid) / (end - start))
        rows.append(row)
    return rows


def settling(centres, values, taus=np.geomspace(0.2e-9, 2e-6, 200)):
    """Fit a + b·exp(-t/tau) over the window means; returns (move over the span, tau).

    tau is the best of a geometric grid, so a move much slower than the run
    comes out at the grid's top, and reads as a drift.
    """
    centres = np.asarray(centres, dtype=float)
    values = np.asarray(values, dtype=float)
    if centres.ndim != 1 or centres.shape != values.shape or centres.size < 4:
        raise ValueError("a settling fit needs at least four window means")
    if not (np.all(np.isfinite(centres)) and np.all(np.isfinite(values))):
        raise ValueError("a settling fit got non-finite window means")
    best = None
    for tau in taus:
        shape = np.exp(-(centres - centres[0]) / tau)
        design = np.column_stack([np.ones_like(shape), shape])
        coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
        residual = float(np.sum((design @ coefficients - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)
    _, tau, (_, amplitude) = best
    move = amplitude * (np.exp(-(centres[-1] - centres[0]) / tau) - 1)
    return float(move), float(tau)


def start(context, folder):
    """Start state as the lane bench finds it, kept beside the run for a rerun of the table."""
    cache = folder / "start.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    target = lane.TARGET_HZ + lane.START_OFFSET_HZ
    state = blocks.start_state(context, target)
    lane.progress(f"start state: band {state['code']}, vf {state['vf']:.5f} V, vctl {state['vctl']:.5f} V")
    result = {"code": state["code"], "vf": state["vf"], "vi": state["vctl"], "vterm": state["vterm"]}
    cache.write_text(json.dumps(result))
    return result


def idle_run(context, folder, stop):
    state = start(context, folder)
    analysis = (f".control\n{{optran}}\nsave {' '.join(saved())}\n"
                f"{spice.tran(stop, context.step_limit(lane.STEP_LIMIT))}\nwrdata idle.txt {' '.join(vectors())}\n.endc")
    ring_volts = context.vcc - 0.3 - lane.KICK_V
    first_bit = prbs.prbs7(1)[0]
    lane.held_run(context, "idle", state["code"], lane.idle_transmitter(state["vterm"], first_bit), analysis,
                  state["vf"], state["vi"], ring_volts)
    return state


def table(context, folder, stop):
    trace = measure.read_wrdata(folder / "idle" / "idle.txt", vectors())
    columns = {name: trace[f"v({node})"] for name, node in NODES.items()}
    sinks = {name: trace[vector] for name, vector in SINKS.items()}
    columns.update(sinks)
    columns["i_band"] = sum(sinks.values())
    rows = windows(trace["time"], columns, trace[CLOCK], WINDOW_NS * 1e-9, stop)
    names = ["ring_hz", *columns]
    lines = ["start_ns " + " ".join(names)]
    for row in rows:
        lines.append(f"{row['start_ns']:.1f} " + " ".join(f"{row[name]:.9g}" for name in names))
    (folder / "windows.txt").write_text("\n".join(lines) + "\n")
    centres = np.array([row["start_ns"] + WINDOW_NS / 2 for row in rows]) * 1e-9
    summary = {}
    for name in names:
        values = np.array([row[name] for row in rows])
        move, tau = settling(centres[1:], values[1:])
        summary[name] = {"first": values[1], "last": values[-1], "move": move, "tau_ns": tau * 1e9}
    return rows, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/idle_run.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ns", type=float, default=RUN_NS, help="length of the free run")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--table-only", action="store_true", help="windows of an existing run")
    args = parser.parse_args(argv)

    folder = Path(args.out).resolve()
    context = Context(args.corner, folder)
    stop = args.ns * 1e-9
    try:
        if not args.table_only:
            idle_run(context, folder, stop)
        rows, summary = table(context, folder, stop)
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"idle run failed: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row['start_ns']:5.1f} ns  ring {row['ring_hz'] / 1e9:.6f} GHz  nbias {row['nbias_v']:.6f}  "
              f"vctl {row['vctl_v']:.6f}  vp {row['vp_v']:.6f}  vi {row['vi_v']:.6f}  "
              f"iband {row['i_band'] * 1e6:.3f} uA  offset {row['i_band3'] * 1e6:.3f} uA  "
              f"dT ring {row['dt_ring_k']:.3f} K  bias {row['dt_bias_k']:.3f} K")
    print("# from the second window on: first, last, fitted move over the span, time constant")
    for name, figures in summary.items():
        print(f"{name} = {figures['first']:.9g} {figures['last']:.9g} {figures['move']:+.6g} {figures['tau_ns']:.4g} ns")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
