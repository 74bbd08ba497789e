"""System model: peak-distortion eye of the sampled pulse response and the loop figures."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from waira import loop as phase_loop

Q_1E12 = 7.034
GRID_PER_UI = 256
EYE_KEYS = ("pulse_v", "samples_per_ui", "offset_mv", "eye_width_ui", "eye_height_mv")
TRANSFER_AMPLITUDE_UIPP = 0.1
# the peak is found on a coarse grid first, then on a finer grid of longer runs about the coarse maximum
TRANSFER_COARSE_HZ = (1e6, 2.5e6, *(5e6 * step for step in range(1, 17)))
TRANSFER_COARSE_UI = 400_000
TRANSFER_FINE_STEP_HZ = 1.25e6
TRANSFER_FINE_POINTS = 4
TRANSFER_FINE_UI = 1_600_000
# a fine maximum on the edge of its grid widens the grid by TRANSFER_FINE_POINTS, this many times at most
TRANSFER_WIDENINGS = 4
JTOL_FREQUENCY_HZ = 10e6
JTOL_HIGH_UIPP = 1.5
DITHER_SETTLE_UI = 30_000
DITHER_WINDOW_UI = 32_768


@dataclass
class Eye:
    height_v: float
    width_ui: float
    phase_ui: float
    main_v: float
    isi_v: float


def _check_pulse(pulse, samples_per_ui):
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1:
        raise ValueError("the pulse must be one-dimensional")
    if not np.all(np.isfinite(pulse)):
        raise ValueError("the pulse holds NaN or infinite samples")
    try:
        samples_per_ui = float(samples_per_ui)
    except (TypeError, ValueError):
        raise ValueError(f"samples_per_ui must be a number, not {samples_per_ui!r}") from None
    if not (math.isfinite(samples_per_ui) and samples_per_ui >= 2):
        raise ValueError(f"samples_per_ui must be 2 or more, not {samples_per_ui}")
    if pulse.size < 3 * samples_per_ui:
        raise ValueError(f"the pulse spans {pulse.size / samples_per_ui:.2f} UI, at least 3 are needed")
    if not pulse.max() > 0:
        raise ValueError("the pulse has no positive main cursor")
    return pulse, samples_per_ui


def _opening(pulse, samples_per_ui):
    """Main cursor and summed |ISI| on a fine grid of sampling times within 1 UI of the peak."""
    peak = int(np.argmax(pulse))
    step = samples_per_ui / GRID_PER_UI
    times = peak + step * np.arange(-GRID_PER_UI, GRID_PER_UI + 1)
    span = np.arange(-math.ceil(times[-1] / samples_per_ui) - 1,
                     math.ceil((pulse.size - times[0]) / samples_per_ui) + 2)
    span = span[span != 0]
    positions = np.arange(pulse.size)
    main = np.interp(times, positions, pulse, left=0.0, right=0.0)
    cursors = np.interp(times[:, None] + samples_per_ui * span[None, :], positions, pulse, left=0.0, right=0.0)
    isi = np.abs(cursors).sum(axis=1)
    return times, main, isi


def _open_width(opening, limit, centre):
    """Length in grid steps of the run around centre where opening exceeds limit, crossings interpolated."""
    if not opening[centre] > limit:
        return 0.0
    width = 0.0
    for direction in (1, -1):
        index = centre
        while 0 <= index + direction < opening.size and opening[index + direction] > limit:
            index += direction
            width += 1.0
        following = index + direction
        if 0 <= following < opening.size:
            width += (opening[index] - limit) / (opening[index] - opening[following])
    return width


def pulse_response_eye(pulse, samples_per_ui, offset_mv=0.0, jitter_uipp=0.0):
    """Worst-case (peak distortion) eye of a single-bit pulse response.

    pulse is the differential response to one UI high minus the response to
    no pulse, sampled samples_per_ui to a UI (need not be whole). The height
    is main cursor minus the summed |ISI| at the best sampling phase, so the
    worst one and worst zero are height/2 either side of zero. The width is
    the span of phases where the worst-case eye stays open past a threshold
    of offset_mv. With jitter_uipp the height is the worst over that span
    of phases around the best one, and the width loses jitter_uipp.
    """
    pulse, samples_per_ui = _check_pulse(pulse, samples_per_ui)
    if not (math.isfinite(offset_mv) and math.isfinite(jitter_uipp) and 0 <= jitter_uipp < 1):
        raise ValueError("offset_mv must be finite and jitter_uipp within [0, 1)")
    times, main, isi = _opening(pulse, samples_per_ui)
    opening = main - isi

    # worst opening over the jitter span, best centre
    half = int(round(0.5 * jitter_uipp * GRID_PER_UI))
    if half:
        padded = np.pad(opening, half, constant_values=-np.inf)
        worst = np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1).min(axis=1)
    else:
        worst = opening
    centre = int(np.argmax(worst))

    limit = 2e-3 * abs(offset_mv)
    width = max(0.0, _open_width(opening, limit, centre) / GRID_PER_UI - jitter_uipp)
    return Eye(height_v=float(worst[centre]), width_ui=float(width),
               phase_ui=float((times[centre] - times[GRID_PER_UI]) / samples_per_ui),
               main_v=float(main[centre]), isi_v=float(isi[centre]))


def _eye_inputs(params):
    if "pulse_v" not in params or "samples_per_ui" not in params:
        raise ValueError("the eye needs pulse_v and samples_per_ui")
    return params["pulse_v"], params["samples_per_ui"]


def _split(params):
    """Loop parameters checked against the loop's defaults, eye keys left aside."""
    params = dict(params or {})
    return phase_loop.loop_parameters({key: value for key, value in params.items() if key not in EYE_KEYS}), params


def model_eye_height_mv(params):
    pulse, samples_per_ui = _eye_inputs(params)
    return 1e3 * pulse_response_eye(pulse, samples_per_ui).height_v


def model_eye_width_ui(params):
    pulse, samples_per_ui = _eye_inputs(params)
    return pulse_response_eye(pulse, samples_per_ui).width_ui


def timing_budget(params):
    """Eye width at zero threshold and the width the sampler offset costs, both in UI.

    From pulse_v when given. Otherwise from eye_width_ui and eye_height_mv,
    taking the worst-case eye as a diamond, whose width shrinks by
    2*offset/height of itself at a threshold of offset.
    """
    try:
        offset_mv = float(params.get("offset_mv", 10.0))
    except (TypeError, ValueError):
        raise ValueError("offset_mv must be a number") from None
    if not math.isfinite(offset_mv):
        raise ValueError("offset_mv must be finite")
    if "pulse_v" in params:
        pulse, samples_per_ui = _eye_inputs(params)
        width = pulse_response_eye(pulse, samples_per_ui).width_ui
        return width, width - pulse_response_eye(pulse, samples_per_ui, offset_mv).width_ui
    if "eye_width_ui" not in params or "eye_height_mv" not in params:
        raise ValueError("jitter tolerance needs pulse_v, or eye_width_ui and eye_height_mv")
    try:
        width = float(params["eye_width_ui"])
        height = float(params["eye_height_mv"])
    except (TypeError, ValueError):
        raise ValueError("eye_width_ui and eye_height_mv must be numbers") from None
    if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
        raise ValueError("eye_width_ui and eye_height_mv must be positive")
    return width, min(width, width * 2 * abs(offset_mv) / height)


def jtol_margin_ui(params, amplitude_uipp, frequency_hz=JTOL_FREQUENCY_HZ):
    """Eye width left after the tracking error, random jitter at 1e-12 and the offset (negative fails)."""
    loop, params = _split(params)
    width, offset_ui = timing_budget(params)
    error = phase_loop.peak_to_peak_error(loop, amplitude_uipp, frequency_hz)
    return width - error - 2 * Q_1E12 * loop.rj_ui_rms - offset_ui


def jtol_10mhz_uipp(params):
    """Largest 10 MHz sinusoidal jitter whose margin stays positive, 0 when none does."""
    loop, params = _split(params)
    width, offset_ui = timing_budget(params)
    room = width - 2 * Q_1E12 * loop.rj_ui_rms - offset_ui

    def passes(amplitude):
        error = phase_loop.peak_to_peak_error(loop, amplitude, JTOL_FREQUENCY_HZ)
        return error <= room

    if room <= 0:
        return 0.0
    found = phase_loop.largest_passing(passes, JTOL_HIGH_UIPP)
    return 0.0 if found is None else found


def peak_search(gain_db, coarse_hz=TRANSFER_COARSE_HZ, fine_step_hz=TRANSFER_FINE_STEP_HZ,
                fine_points=TRANSFER_FINE_POINTS, widenings=TRANSFER_WIDENINGS):
    """Largest gain on a fine grid about the coarse grid's maximum, and the frequency where it lies.

    gain_db(frequencies, fine) returns the gains in dB at the frequencies,
    from the longer runs where fine is true. Only the fine gains count,
    because the coarse ones scatter more. A fine maximum on the upper edge of
    the grid, or on the lower edge above the first step, widens the grid on
    that side. One still on an edge after the last widening raises, so a
    peak beyond the scan is never read low.
    """
    def scan(frequencies, fine):
        gains = np.asarray(gain_db(frequencies, fine), dtype=float)
        if gains.shape != (len(frequencies),) or not np.all(np.isfinite(gains)):
            raise ValueError(f"the transfer scan at {frequencies} gave {gains}")
        return dict(zip(frequencies, gains))

    coarse = scan(list(coarse_hz), False)
    centre = max(coarse, key=coarse.get)
    wanted = [centre + fine_step_hz * step for step in range(-fine_points, fine_points + 1)]
    fine = {}
    for _ in range(widenings + 1):
        fine.update(scan([frequency for frequency in wanted if frequency > 0 and frequency not in fine], True))
        best = max(fine, key=fine.get)
        low, high = min(fine), max(fine)
        if best == high:
            wanted = [high + fine_step_hz * step for step in range(1, fine_points + 1)]
        elif best == low and low > fine_step_hz:
            wanted = [low - fine_step_hz * step for step in range(1, fine_points + 1)]
        else:
            return float(fine[best]), best
    raise ValueError(f"the jitter transfer still rises at the edge of the scan, {best / 1e6:.2f} MHz")


def jtran_peak(params):
    """(peaking in dB, frequency in Hz) of the jitter transfer at 0.1 UIpp."""
    loop, _ = _split(params)

    def gain_db(frequencies_hz, fine):
        measure_ui = TRANSFER_FINE_UI if fine else TRANSFER_COARSE_UI
        transfer = phase_loop.jitter_transfer(loop, frequencies_hz, TRANSFER_AMPLITUDE_UIPP, measure_ui=measure_ui)
        return 20 * np.log10(np.abs(transfer))

    return peak_search(gain_db)


def jtran_peaking_db(params):
    return jtran_peak(params)[0]


def dither_uipp(params):
    """Peak-to-peak clock phase in lock, no input jitter, over a fixed window after settling."""
    loop, _ = _split(params)
    trace = phase_loop.simulate(loop, DITHER_SETTLE_UI + DITHER_WINDOW_UI)
    clock = trace.clock_ui[DITHER_SETTLE_UI:]
    return float(clock.max() - clock.min())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m waira.model")
    parser.add_argument("--pulse", help="text file of pulse samples in volts, one a line")
    parser.add_argument("--samples-per-ui", type=float)
    parser.add_argument("--eye-width-ui", type=float, help="eye to use when no pulse is given")
    parser.add_argument("--eye-height-mv", type=float)
    parser.add_argument("--offset-mv", type=float, default=10.0)
    args = parser.parse_args(argv)

    params = {"offset_mv": args.offset_mv}
    figures = {}
    if args.pulse:
        params["pulse_v"] = np.loadtxt(args.pulse, ndmin=1)
        params["samples_per_ui"] = args.samples_per_ui
        figures["model_eye_height_mv"] = model_eye_height_mv(params)
        figures["model_eye_width_ui"] = model_eye_width_ui(params)
    else:
        params.update({key: value for key, value in (("eye_width_ui", args.eye_width_ui),
                                                     ("eye_height_mv", args.eye_height_mv)) if value is not None})
    figures["jtran_peaking_db"] = jtran_peaking_db({})
    figures["dither_uipp"] = dither_uipp({})
    figures["jtol_10mhz_uipp"] = jtol_10mhz_uipp(params)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
