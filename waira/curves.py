"""Corner curves for the acquisition model, written from the model bench's command logs."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from waira import spice

CORNERS = ("tt", "slow", "slow_cold", "fast")
BANDS = 8
DATA = Path(__file__).resolve().parent / "data"
LOGS = Path("build/signoff/waira/spec/model")
COMMAND = "python3 -m waira.curves"

BAND_KEYS = [f"band{code}_{end}_ghz" for code in range(BANDS) for end in ("low", "high")]
MEASURED_KEYS = BAND_KEYS + ["kp_ghz_per_v", "ki_mhz_per_v", "icp_up_ua", "icp_dn_ua",
                             "model_eye_width_ui", "model_eye_height_mv"]
LOG_KEYS = MEASURED_KEYS + ["vctl_v"]

# the ring's drift comes from the two corners that differ only in temperature
HOT, COLD = "slow", "slow_cold"

TYPED = {
    "vf_swing_v": (0.2, "model bench code (waira.blocks VF_SWING): each band's low and high ends are read at "
                        "vf = vctl - 0.2 V and vctl + 0.2 V, which the model takes as the travel of vf"),
    "if_ua": (20.0, "WAIRA architecture, Blocks: fd_pump If 20 uA"),
    "cf_pf": (10.0, "WAIRA architecture, Blocks: fd_pump Cf 10 pF"),
    "rp_ohm": (1000.0, "WAIRA architecture, Blocks: pump Rp 1 kohm"),
    "cp_pf": (0.5, "WAIRA architecture, Blocks: pump Cp 0.5 pF"),
    "ci_pf": (30.0, "WAIRA architecture, Blocks: pump Ci 30 pF"),
    "vi_swing_v": (0.4, "WAIRA architecture, Loop budget: vi spans about +-5 MHz, which is +-0.4 V about vctl "
                        "at the designed Ki of 12.5 MHz/V"),
    "trim_mhz": (0.25, "WAIRA architecture, Acquisition, step 5: one trim steps vf by about 0.25 MHz"),
    "kf_design_ghz_per_v": (2.3, "WAIRA architecture, Loop budget: Kf about 2.3 GHz/V, which turns trim_mhz "
                                 "into a fixed vf step"),
    "latency_ui": (6, "WAIRA architecture, Loop budget: loop latency 6 UI or less"),
    "full_range_k": (165.0, "WAIRA specification: -40 to 125 C"),
}


class CurveError(ValueError):
    pass


def read_log(path):
    """Figures printed as 'name = value' by one model bench run."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no command log at {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CurveError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise CurveError(f"{path}: {match[1]} = {value}")
        figures[match[1]] = value
    missing = [key for key in LOG_KEYS if key not in figures]
    if missing:
        raise CurveError(f"{path}: the model bench printed no {', '.join(missing)}")
    return figures


def band_middles(figures):
    return [(figures[f"band{code}_low_ghz"] + figures[f"band{code}_high_ghz"]) / 2 for code in range(BANDS)]


def drift_ppm_per_k(hot, cold, hot_c, cold_c):
    """Fractional drift of each band at vf = vctl, from two runs that differ only in temperature."""
    if not hot_c > cold_c:
        raise CurveError(f"the hot corner ({hot_c} C) is not above the cold one ({cold_c} C)")
    return [1e6 * math.log(warm / chill) / (hot_c - cold_c)
            for warm, chill in zip(band_middles(hot), band_middles(cold))]


def search_level(lows, highs, kf, drift, vctl, swing, full_range_k, target_ghz=8.0):
    """Preset level of vf: the bottom of the travel plus the full-range drift, where the travel allows it.

    The band that holds the target nearest its middle sets the drift and the
    band step. Where the bottom plus the drift would leave less than one band
    step below the top, the level is held one band step under the top, so the
    band search still finds a band that reaches the target.
    """
    holding = [code for code in range(BANDS) if lows[code] <= target_ghz <= highs[code]]
    if not holding:
        raise CurveError(f"no band holds {target_ghz} GHz")
    code = min(holding, key=lambda band: abs((lows[band] + highs[band]) / 2 - target_ghz))
    upper = code + 1 if code + 1 < BANDS else code - 1
    step_v = abs(lows[upper] - lows[code]) / kf[code]
    wanted_v = abs(drift[code]) * 1e-6 * target_ghz * full_range_k / kf[code]
    room_v = max(0.0, 2 * swing - step_v)
    return {"search_band": code, "band_step_v": step_v, "search_drift_v": wanted_v,
            "search_level_v": vctl - swing + min(wanted_v, room_v)}


def curves(corner, logs):
    table = spice.corners()
    if corner not in table:
        raise CurveError(f"unknown corner {corner!r}")
    figures = read_log(Path(logs) / corner / "command.log")
    hot, cold = (read_log(Path(logs) / name / "command.log") for name in (HOT, COLD))
    vcc = float(table[corner].get("params", {}).get("vcc", 2.5))
    typed = {key: value for key, (value, _) in TYPED.items()}
    swing = typed["vf_swing_v"]
    vctl = figures["vctl_v"]
    if not 0 < vctl < vcc:
        raise CurveError(f"{corner}: vctl_v = {vctl} V lies outside 0 to vcc ({vcc} V)")

    lows = [figures[f"band{code}_low_ghz"] for code in range(BANDS)]
    highs = [figures[f"band{code}_high_ghz"] for code in range(BANDS)]
    if any(not high > low for low, high in zip(lows, highs)):
        raise CurveError(f"{corner}: a band's high end is not above its low end")
    kf = [(high - low) / (2 * swing) for low, high in zip(lows, highs)]
    drift = drift_ppm_per_k(hot, cold, table[HOT]["temp"], table[COLD]["temp"])
    derived = {"kf_ghz_per_v": kf, "drift_ppm_per_k": drift, "vctl_v": vctl,
               **search_level(lows, highs, kf, drift, vctl, swing, typed["full_range_k"])}

    return {
        "generated": f"generated by '{COMMAND} --logs {logs}' from {logs}/CORNER/command.log, the output of "
                     f"the model bench at each corner (signoff sim signoff/waira.toml model, or python3 -m "
                     f"waira.bench model --corner CORNER); do not edit",
        "corner": corner,
        "vcc_v": vcc,
        "temperature_c": float(table[corner]["temp"]),
        "measured": {key: figures[key] for key in LOG_KEYS},
        "derived": derived,
        "typed": typed,
        "sources": {
            "measured": f"model bench at {corner} (schematic), as printed in its command log",
            "vcc_v": "corner table of signoff/waira.limits.toml",
            "temperature_c": "corner table of signoff/waira.limits.toml",
            "kf_ghz_per_v": "each band's high minus low end over twice vf_swing_v",
            "drift_ppm_per_k": f"log of each band's middle frequency at {HOT} over {COLD}, over their temperature "
                               "difference (model bench, schematic); applied to every corner's band of the same "
                               "code, because tt and fast have no partner at another temperature",
            "vctl_v": "the measured vctl_v, the bias operating point that the model bench reads the band "
                      "ends about",
            "search_level_v": "bottom of the vf travel plus the full-range drift of the search band "
                              "(search_drift_v), held one band step (band_step_v) under the top of the travel "
                              "where the drift does not fit",
            **{key: source for key, (_, source) in TYPED.items()},
        },
    }


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--logs", default=str(LOGS), help="folder holding CORNER/command.log of the model bench")
    parser.add_argument("--out", default=str(DATA))
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: every corner")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        written = {corner: rounded(curves(corner, args.logs)) for corner in args.corner or CORNERS}
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    for corner, table in written.items():
        (out / f"curves_{corner}.json").write_text(json.dumps(table, indent=1) + "\n")
        print(f"curves_{corner}.json: search band {table['derived']['search_band']}, "
              f"search level {table['derived']['search_level_v']:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
