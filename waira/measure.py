"""Lane measurements: waveform reading, bit comparison, eye, energy and VCO coverage."""

from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {'time': scale, name: values}.

    Takes both layouts, a scale column before every vector (the default) or
    one scale column (wr_singlescale), and an optional header line
    (wr_vecnames). Real vectors only.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no wrdata output")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = None
    if lines and not any(_is_number(field) for field in lines[0].split()):
        header, lines = lines[0].split(), lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data")

    rows = []
    for number, line in enumerate(lines, 1):
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numbers: {line[:60]!r}") from None
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise ValueError(f"{path}: rows of {sorted(widths)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")

    columns = data.shape[1]
    if header is not None and len(header) != columns:
        raise ValueError(f"{path}: {len(header)} names in the header over {columns} columns")
    if columns == 2 * len(names):
        scales, vectors = data[:, 0::2], data[:, 1::2]
        if not np.all(scales == scales[:, :1]):
            raise ValueError(f"{path}: the scale columns differ")
    elif columns == len(names) + 1:
        vectors = data[:, 1:]
    else:
        raise ValueError(f"{path}: {columns} columns do not hold {len(names)} real vectors")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: the scale goes backwards")
    result = {"time": scale}
    result.update({name: vectors[:, index] for index, name in enumerate(names)})
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(t, v, level=0.0, direction=0):
    """Times where v crosses level, linearly interpolated.

    direction +1 keeps rising crossings, -1 falling ones, 0 both. A sample
    exactly on the level counts as below it.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-D arrays of one length")
    if direction not in (-1, 0, 1):
        raise ValueError("direction must be -1, 0 or +1")
    above = v > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction == 1:
        index = index[rising]
    elif direction == -1:
        index = index[~rising]
    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def compare(sent, first_index, streams, stride, max_latency, min_bits=64):
    """Bit errors at the demultiplexer outputs.

    streams[k][j] is output k in word j and should equal
    sent[j * stride + k + offset]. The offset in 0..max_latency with the
    lowest error rate is taken (the smallest on a tie), so a periodic
    pattern aliases at multiples of its period. Only sent bits from
    first_index on, and only those that were sent, are compared. Returns
    (errors, bits_compared, offset).
    """
    sent = [int(bit) for bit in sent]
    streams = [[int(bit) for bit in stream] for stream in streams]
    if len(streams) != stride:
        raise ValueError(f"{len(streams)} streams for a stride of {stride}")
    if any(bit not in (0, 1) for stream in [sent] + streams for bit in stream):
        raise ValueError("bits must be 0 or 1")
    if not any(1 in stream for stream in streams) or all(0 not in stream for stream in streams):
        raise ValueError("every output is stuck at one value")

    best = None
    for offset in range(max_latency + 1):
        errors = compared = 0
        for k, stream in enumerate(streams):
            for j, bit in enumerate(stream):
                index = j * stride + k + offset
                if first_index <= index < len(sent):
                    compared += 1
                    errors += bit != sent[index]
        if compared and (best is None or errors / compared < best[0] / best[1]):
            best = (errors, compared, offset)
    if best is None or best[1] < min_bits:
        raise ValueError(f"only {0 if best is None else best[1]} bits to compare, need {min_bits}")
    return best


def error_indices(sent, first_index, streams, stride, offset):
    """Indices of the sent bits read wrongly at the outputs, for the alignment compare() found."""
    wrong = []
    for k, stream in enumerate(streams):
        for j, bit in enumerate(stream):
            index = j * stride + k + offset
            if first_index <= index < len(sent) and int(bit) != int(sent[index]):
                wrong.append(index)
    return sorted(wrong)


def _fold(phases):
    """Phases in UI folded into one UI around their circular mean."""
    phases = np.asarray(phases, dtype=float)
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases))) / (2 * np.pi)
    return angle + (phases - angle + 0.5) % 1.0 - 0.5


def crossing_phases(sample_times, crossing_times, ui):
    """Each crossing's time after the sampling instant before it, in UI.

    Crossings outside the span of the sampling instants are dropped.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    crossing_times = np.asarray(crossing_times, dtype=float)
    if sample_times.size < 2 or np.any(np.diff(sample_times) <= 0):
        raise ValueError("need two or more rising sampling instants")
    inside = (crossing_times >= sample_times[0]) & (crossing_times < sample_times[-1])
    crossing_times = crossing_times[inside]
    before = sample_times[np.searchsorted(sample_times, crossing_times, side="right") - 1]
    return crossing_times, (crossing_times - before) / ui


def eye(t, v, sample_times, ui, bits=None):
    """Eye of the differential data v folded on the sampler's own instants.

    The ones are the samples above zero, or those where bits is 1 when the
    expected bits are given (then a closed eye reads negative). Returns a
    dict with eye_height (volts, smallest one minus largest zero),
    eye_width (UI, one UI less the peak-to-peak crossing spread), the
    samples, the folded crossing phases and their mean.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.size and (sample_times[0] < t[0] or sample_times[-1] > t[-1]):
        raise ValueError("sampling instants outside the waveform")
    samples = np.interp(sample_times, t, v)
    ones = samples > 0 if bits is None else np.asarray(bits) == 1
    if bits is not None and len(bits) != len(samples):
        raise ValueError(f"{len(bits)} bits for {len(samples)} sampling instants")
    if ones.all() or not ones.any():
        raise ValueError("the window holds only ones or only zeros")
    _, phases = crossing_phases(sample_times, crossings(t, v), ui)
    if phases.size < 2:
        raise ValueError("fewer than two data crossings in the window")
    folded = _fold(phases)
    return {"eye_height": samples[ones].min() - samples[~ones].max(),
            "eye_width": 1.0 - (folded.max() - folded.min()),
            "samples": samples, "crossing_phases": folded, "crossing_phase": folded.mean()}


def phase_drift_ui(sample_times, crossing_times, ui):
    """Mean crossing phase in the window's last quarter minus that in its first.

    Phases are crossing time minus sampling instant, so a clock that moves
    later against the data gives a negative drift. A drift beyond half a UI
    aliases.
    """
    times, phases = crossing_phases(sample_times, crossing_times, ui)
    phases = _fold(phases)
    start, stop = sample_times[0], sample_times[-1]
    quarter = (stop - start) / 4
    first = phases[times < start + quarter]
    last = phases[times >= stop - quarter]
    if first.size == 0 or last.size == 0:
        raise ValueError("no crossings in the first or the last quarter of the window")
    return last.mean() - first.mean()


def energy_pj(groups, window, bitrate):
    """Energy a bit in pJ: the sum of V * I_avg over the supplies, over the bit rate.

    groups maps a name to (volts, current). The current is drawn from the
    supply and positive (pass -i(vsource) from ngspice), either an average
    or a (times, amps) pair that is averaged over window = (start, stop).
    """
    start, stop = window
    if not stop > start or bitrate <= 0:
        raise ValueError("need start < stop and a positive bit rate")
    if not groups:
        raise ValueError("no supply groups")
    power = 0.0
    for name, (volts, current) in groups.items():
        if np.isscalar(current):
            average = float(current)
        else:
            times, amps = (np.asarray(part, dtype=float) for part in current)
            if times.shape != amps.shape or times[0] > start or times[-1] < stop:
                raise ValueError(f"{name}: current samples do not cover the window")
            grid = np.union1d(times[(times > start) & (times < stop)], [start, stop])
            average = np.trapezoid(np.interp(grid, times, amps), grid) / (stop - start)
        if not np.isfinite(average) or average < 0:
            raise ValueError(f"{name}: average current {average} A (drawn current must be positive)")
        power += volts * average
    return power / bitrate * 1e12


def vco_coverage(bands, target=8e9):
    """(low, high) of the unbroken union of band ranges that holds target.

    bands holds (code, f_low, f_high) in any order. Bands that touch or
    overlap join; a gap ends the range. A target outside every band raises.
    """
    ranges = sorted((low, high) for _, low, high in bands)
    if not ranges:
        raise ValueError("no bands")
    if any(not (np.isfinite(low) and np.isfinite(high) and low < high) for low, high in ranges):
        raise ValueError("every band needs f_low < f_high")
    merged = [list(ranges[0])]
    for low, high in ranges[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= target <= high:
            return low, high
    raise ValueError(f"no band covers {target / 1e9:g} GHz")


def line_fit(t, v, start, stop):
    """Slope (units a second) and mean of the least-squares line through v over start to stop.

    The samples are weighted by the time they stand for, so a run's uneven
    time steps do not lean the fit towards its busy stretches.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-D arrays of one length")
    if not stop > start or t[0] > start or t[-1] < stop:
        raise ValueError("the waveform does not cover the window")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    if grid.size < 3:
        raise ValueError("fewer than three samples in the window")
    values = np.interp(grid, t, v)
    steps = np.diff(grid)
    weights = np.concatenate([steps, [0.0]]) / 2 + np.concatenate([[0.0], steps]) / 2
    middle = np.average(grid, weights=weights)
    mean = np.average(values, weights=weights)
    slope = np.sum(weights * (grid - middle) * (values - mean)) / np.sum(weights * (grid - middle) ** 2)
    return slope, mean


def high_fraction(t, v, level, window):
    """Fraction of window = (start, stop) in which v lies above level, with crossings interpolated."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.isfinite(level)):
        raise ValueError("NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    start, stop = window
    if not stop > start or t[0] > start or t[-1] < stop:
        raise ValueError("the waveform does not cover the window")
    edges = crossings(t, v, level)
    inside = [*t[(t > start) & (t < stop)], *edges[(edges > start) & (edges < stop)]]
    grid = np.union1d(inside, [start, stop])
    middles = (grid[1:] + grid[:-1]) / 2
    above = np.interp(middles, t, v) > level
    return float(np.sum(np.diff(grid)[above]) / (stop - start))


def held_offset_hz(t, vp, vi, vctl, kp, ki, window):
    """Frequency that the proportional and integral ports add to the trimmed ring, averaged over window.

    The trim runs with vp and vi at vctl, so the ring's mean frequency over
    the window is the trimmed one plus Kp times the mean of vp - vctl plus
    Ki times the mean of vi - vctl, the latter from the line through vi.
    """
    if not (np.isfinite(kp) and np.isfinite(ki)) or kp <= 0 or ki <= 0:
        raise ValueError(f"port gains must be positive (Kp {kp}, Ki {ki})")
    _, proportional = line_fit(t, vp, *window)
    _, integral = line_fit(t, vi, *window)
    return kp * (proportional - vctl) + ki * (integral - vctl)


def unheld_offset_hz(drift_ui, window, ui, clock_hz):
    """Frequency by which the sampling clock ran off the data, from the phase drift over window.

    phase_drift_ui compares the window's last quarter with its first, whose
    centres lie three quarters of the window apart. A clock that runs slow
    moves the sampling later, which reads as a negative drift and a negative
    offset.
    """
    start, stop = window
    if not stop > start or ui <= 0 or clock_hz <= 0 or not np.isfinite(drift_ui):
        raise ValueError("need start < stop, a positive UI and clock, and a finite drift")
    return clock_hz * drift_ui * ui / (0.75 * (stop - start))


def launch_difference(first, second, stop):
    """Largest difference of the data (volts) and of the clock crossings (seconds) of two runs up to stop.

    first and second are (time, data, clock). The data is compared on both
    runs' time points, and the clock's crossings pairwise, so a crossing
    that one run has and the other lacks fails.
    """
    runs = []
    for time, data, clock in (first, second):
        time, data, clock = (np.asarray(part, dtype=float) for part in (time, data, clock))
        if not (time.shape == data.shape == clock.shape) or time.size < 2 or time[0] > 0 or time[-1] < stop:
            raise ValueError(f"a run does not cover 0 to {stop * 1e9:g} ns")
        runs.append((time, data, clock))
    (time_a, data_a, clock_a), (time_b, data_b, clock_b) = runs
    grid = np.union1d(time_a[time_a <= stop], time_b[time_b <= stop])
    data = np.max(np.abs(np.interp(grid, time_a, data_a) - np.interp(grid, time_b, data_b)))

    # a crossing near stop may fall on either side of it, so the second run's partners are sought beyond it
    edges_a = crossings(time_a, clock_a)
    edges_a = edges_a[edges_a <= stop]
    edges_b = crossings(time_b, clock_b)
    if edges_a.size < 2 or edges_b.size == 0:
        raise ValueError(f"the runs cross {edges_a.size} and {edges_b.size} times up to {stop * 1e9:g} ns")
    half = np.min(np.diff(edges_a)) / 2
    after = np.clip(np.searchsorted(edges_b, edges_a), 1, edges_b.size - 1)
    nearest = np.where(np.abs(edges_b[after] - edges_a) < np.abs(edges_b[after - 1] - edges_a),
                       edges_b[after], edges_b[after - 1]) if edges_b.size > 1 else np.full(edges_a.size, edges_b[0])
    shift = np.abs(nearest - edges_a)
    if shift.max() >= half or np.sum(edges_b <= stop - half) > edges_a.size:
        raise ValueError(f"the runs cross {edges_a.size} and {np.sum(edges_b <= stop)} times up to {stop * 1e9:g} ns")
    return data, shift.max()


def sampler_latency(sample_times, samples, sent, delay, ui, search=4):
    """Index of the sent bit that each sampling instant decides, at the latency with the fewest wrong decisions.

    The nominal index counts whole UI from the transmitter's first boundary
    (delay, shifted to the sampler input); integer latencies within search of
    it are tried, the one nearest it on a tie. Returns (indices, wrong decisions).
    """
    sample_times = np.asarray(sample_times, dtype=float)
    decisions = np.asarray(samples, dtype=float) > 0
    sent = np.asarray(sent, dtype=int)
    if sample_times.shape != decisions.shape or sample_times.size == 0:
        raise ValueError("need one sample at each sampling instant")
    nominal = np.floor((sample_times - delay) / ui).astype(int)
    best = None
    for latency in sorted(range(-search, search + 1), key=lambda value: (abs(value), value)):
        indices = nominal - latency
        if indices.min() < 0 or indices.max() >= sent.size:
            continue
        wrong = int(np.sum(decisions != (sent[indices] == 1)))
        if best is None or wrong < best[1]:
            best = (indices, wrong)
    if best is None:
        raise ValueError("no latency puts every sampling instant on a sent bit")
    return best
