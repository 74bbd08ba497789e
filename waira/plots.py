"""Small plots for the datasheet: the lane's eye at the sampler input."""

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
