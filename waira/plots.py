"""Small plots for the datasheet: the lane's eye at the sampler input and the training trace of the model."""

import numpy as np


def eye_png(time, data, sampling, ui, path, title):
    """Fold the differential data on the sampler's own clock crossings, two UI wide."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    step = ui / 32
    grid = np.arange(-ui, ui, step)
    for instant in sampling:
        if instant - ui < time[0] or instant + ui > time[-1]:
            continue
        axes.plot(1e12 * grid, 1e3 * np.interp(instant + grid, time, data), color="tab:blue", alpha=0.15, linewidth=0.7)
    axes.axvline(0.0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from the data sampler's clock crossing (ps)")
    axes.set_ylabel("sampler input (mV differential)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_trace(path):
    """Columns of an acquisition trace (JSON lines); an empty or garbled file raises."""
    import json

    rows = [json.loads(line) for line in open(path) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no states")
    return {key: np.array([row[key] for row in rows], dtype=float) for key in rows[0]}


def training_png(traces, path, title):
    """VCO frequency, band and the control voltages against time, one line per starting edge."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6), dpi=100, sharex=True)
    for name, trace in traces.items():
        time = trace["time_us"]
        top.plot(time, trace["vco_ghz"], label=name.replace("_", " "), linewidth=0.9)
        middle.step(time, trace["band"], where="post", linewidth=0.9)
        bottom.plot(time, trace["vf"], linewidth=0.9, label=f"vf, {name.replace('_', ' ')}")
        bottom.plot(time, trace["vi"], linewidth=0.9, linestyle="--", label=f"vi, {name.replace('_', ' ')}")
    top.axhline(8.0, color="black", linewidth=0.6)
    top.set_ylabel("VCO (GHz)")
    top.legend(fontsize=8)
    middle.set_ylabel("band code")
    bottom.set_ylabel("control (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, ncol=2)
    top.set_title(title, fontsize=9)
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    import argparse
    from pathlib import Path

    from waira import model_acquisition

    parser = argparse.ArgumentParser(prog="python3 -m waira.plots", description="training trace of the model")
    parser.add_argument("--curves", required=True)
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--png", required=True)
    args = parser.parse_args(argv)
    found = model_acquisition.run(args.curves, args.out, trace=True)
    traces = {name: read_trace(f"{args.out}/trace/{name}.jsonl") for name in model_acquisition.EDGES}
    lock = ", ".join(f"{name.replace('_', ' ')} {found[name]['lock_us']:.1f} us" for name in model_acquisition.EDGES)
    training_png(traces, args.png, f"acquisition on PRBS31, model and RTL in Icarus ({Path(args.curves).name})\n"
                                   f"phase lock {lock}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
