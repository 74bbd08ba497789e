"""Acquisition at tt on the drawn vco, with vi_mon's flags reaching the logic and fd_pump's own trim steps."""

import copy
import json
import re
import subprocess

import numpy as np

from waira import blocks, curves, measure, model_acquisition, spice

# the two edges on six random-jitter seeds, the worst case kept
SEEDS = (1, 2, 3, 4, 5, 6)
PREFIX = "acquisition_flagged"
LAYOUT = spice.ROOT / "build/layout/vco.gds"
VCO_CONFIG = "signoff/vco.toml"

# vi rides on vctl: held under it, swept up at 25 mV/us, held, swept down, held
VI_SWEEP_V, VI_HOLD_US, VI_RAMP_US = 0.25, 2.0, 20.0
VI_MON_STEP_LIMIT = 5e-9

# each trim input is held for one 8 ns clk_logic cycle; vf is read over 0.5 ns before the first trim, between the
# two and after the second
TRIM_UP_NS, TRIM_DN_NS, TRIM_LENGTH_NS, TRIM_STOP_NS = 2.0, 14.0, 8.0, 26.0
TRIM_READ_NS = 0.5
TRIM_STEP_LIMIT = 2e-12


def vi_mon_deck():
    hold, ramp, swing = VI_HOLD_US, VI_RAMP_US, VI_SWEEP_V
    times = np.cumsum([0, hold, ramp, hold, ramp, hold])
    levels = [-swing, -swing, swing, swing, -swing, -swing]
    points = " ".join(f"{time:g}u {level:g}" for time, level in zip(times, levels))
    return f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
xbias nbias vctl vcc vdd 0 bias
vvi vi vctl pwl({points})
xmon vi vctl vi_low vi_high nbias vcc vdd 0 vi_mon
xlh_p high_in vi_high vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlh_n high_in vi_high 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xll_p low_in vi_low vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xll_n low_in vi_low 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.control
tran 10n {times[-1]:g}u 0 {VI_MON_STEP_LIMIT * 1e9:g}n
wrdata vi_mon.txt v(vi)-v(vctl) v(vi_low) v(vi_high)
.endc
"""


def flag_levels(trace, vdd):
    """Where each flag sets and clears, as vi - vctl in mV, from one sweep up and back down.

    Each flag must cross vdd/2 exactly once each way, and the holds must show
    vi_low alone at the bottom and vi_high alone at the top.
    """
    time, offset = trace["time"], trace["offset"]
    half = vdd / 2
    found = {}
    for flag, sets, clears in (("low", "low_set_mv", "low_clear_mv"), ("high", "high_set_mv", "high_clear_mv")):
        values = trace[flag]
        if not (np.all(np.isfinite(values)) and np.all(np.isfinite(offset))):
            raise ValueError(f"the vi_mon sweep holds a value that is not finite in vi_{flag} or vi")
        rising, falling = (measure.crossings(time, values, half, direction) for direction in (+1, -1))
        if len(rising) != 1 or len(falling) != 1:
            raise ValueError(f"vi_{flag} crossed vdd/2 {len(rising)} times rising and {len(falling)} falling, "
                             f"not once each")
        found[sets] = 1e3 * float(np.interp(rising[0], time, offset))
        found[clears] = 1e3 * float(np.interp(falling[0], time, offset))
    bottom, top = np.argmin(offset), np.argmax(offset)
    ends = [int(trace[flag][index] > half) for index in (bottom, top) for flag in ("low", "high")]
    if ends != [1, 0, 0, 1]:
        raise ValueError(f"the holds read vi_low, vi_high {ends[:2]} at the bottom and {ends[2:]} at the top")
    if not found["low_set_mv"] <= found["low_clear_mv"] < 0 < found["high_clear_mv"] <= found["high_set_mv"]:
        raise ValueError(f"the flag levels do not straddle vctl in order: {found}")
    return found


def vi_mon_levels(context):
    _, folder = context.run("vi_mon_sweep", vi_mon_deck())
    columns = measure.read_wrdata(folder / "vi_mon.txt", ["offset", "low", "high"])
    return flag_levels(columns, context.vdd)


def trim_deck(vctl, nbias, step_limit):
    """fd_pump on the cdr's own instance line, disabled, with vf free on its own Cf: trim_up for one clk_logic
    cycle, then trim_dn."""
    up, down, length = TRIM_UP_NS, TRIM_DN_NS, TRIM_LENGTH_NS

    def pulse(start):
        return f"pwl(0 0 {start}n 0 {start + 0.05:g}n {{vdd}} {start + length}n {{vdd}} {start + length + 0.05:g}n 0)"

    return blocks.fd_pump_head(vctl, nbias) + f"""vcc_fd vcc_fd vcc 0
vup_p fupp 0 {{vcc-0.3}}
vup_n fupn 0 {{vcc}}
vdn_p fdnp 0 {{vcc-0.3}}
vdn_n fdnn 0 {{vcc}}
ven fd_en 0 0
vpreset vf_preset 0 0
vtrim_up trim_up 0 {pulse(up)}
vtrim_dn trim_dn 0 {pulse(down)}
vss vss 0 0
xfdp fupp fupn fdnp fdnn fd_en trim_up trim_dn vf vctl nbias vcc_fd vdd vss vf_preset fd_pump
.nodeset v(xfdp.up_src)={{vcc-0.5}} v(xfdp.gate_off)={{vcc-1.1}} v(xfdp.gate_on)={{vcc-0.3}} v(xfdp.gate_top)={{vcc-0.3}}
.ic v(vf)={vctl:.6f}
.control
{spice.tran(TRIM_STOP_NS * 1e-9, step_limit)}
wrdata trim.txt v(vf)
.endc
"""


def trim_steps(trace):
    """The moves of vf across the trim_up cycle and across the trim_dn cycle, in mV, each from the mean of vf over
    the read windows either side; trim_up must raise vf and trim_dn lower it."""
    time, vf = trace["time"], trace["vf"]
    if not np.all(np.isfinite(vf)):
        raise ValueError("the trim run's vf is not finite")

    def level(before_ns):
        inside = (time >= (before_ns - TRIM_READ_NS) * 1e-9) & (time <= before_ns * 1e-9)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"the trim run has no samples from {before_ns - TRIM_READ_NS:g} to {before_ns:g} ns")
        return float(np.mean(vf[inside]))

    start, middle, end = (level(at) for at in (TRIM_UP_NS, TRIM_DN_NS, TRIM_STOP_NS))
    up, down = 1e3 * (middle - start), 1e3 * (end - middle)
    if not (up > 0 > down):
        raise ValueError(f"trim_up moved vf by {up:+.4f} mV and trim_dn by {down:+.4f} mV")
    return {"up_mv": up, "dn_mv": down}


def fd_trims(context, vctl, nbias):
    _, folder = context.run("fd_trim", trim_deck(vctl, nbias, context.step_limit(TRIM_STEP_LIMIT)))
    return trim_steps(measure.read_wrdata(folder / "trim.txt", ["vf"]))


def swap_subckt(cells, extracted, name="vco"):
    """The cells with the one .subckt of this name replaced by the extracted one, whose ports must be the same."""
    pattern = re.compile(rf"^\.subckt\s+{name}\s(.*?)^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    old, new = pattern.findall(cells), pattern.findall(extracted)
    if len(old) != 1 or len(new) != 1:
        raise ValueError(f"{len(old)} schematic and {len(new)} extracted subcircuits named {name}, not one each")

    def ports(body):
        head = []
        for line in body.splitlines():
            if head and not line.startswith("+"):
                break
            head += line.lstrip("+").split()
        return head

    if ports(old[0]) != ports(new[0]):
        raise ValueError(f"the extracted {name} has the ports {ports(new[0])}, the schematic {ports(old[0])}")
    return pattern.sub(lambda _: pattern.search(extracted)[0], cells, count=1)


def drawn_context(context):
    """A copy of the bench's context whose cells hold the drawn vco, as Magic extracts it for signoff."""
    folder = context.folder / "drawn"
    if not LAYOUT.is_file():
        raise spice.SimulationError(f"no drawn vco at {LAYOUT}: run make layout")
    command = ["signoff", "extract", VCO_CONFIG, "vco", "--out", str(folder / "extract"), "--to", str(folder)]
    status = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    extracted = folder / "vco.spice"
    if status.returncode or not extracted.is_file():
        raise spice.SimulationError(f"signoff extract of the vco failed ({status.returncode}): "
                                    f"{(status.stdout + status.stderr).strip()[-400:]}")
    drawn = copy.copy(context)
    drawn.folder = folder
    drawn.cells = folder / "cells.spice"
    try:
        drawn.cells.write_text(swap_subckt(context.cells.read_text(), extracted.read_text()))
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None
    return drawn


def drawn_curves(table, bands, gains, flags, trims):
    """The bench's curve table with the drawn vco's band ends and port gains, vi_mon's flags and the trims."""
    table = copy.deepcopy(table)
    measured, derived, typed = table["measured"], table["derived"], table["typed"]
    for code, low, high in bands:
        measured[f"band{code}_low_ghz"], measured[f"band{code}_high_ghz"] = low / 1e9, high / 1e9
    measured["kp_ghz_per_v"] = gains["kp_hz_per_v"] / 1e9
    measured["ki_mhz_per_v"] = gains["ki_hz_per_v"] / 1e6
    lows = [measured[f"band{code}_low_ghz"] for code in range(curves.BANDS)]
    highs = [measured[f"band{code}_high_ghz"] for code in range(curves.BANDS)]
    swing = typed["vf_swing_v"]
    derived["kf_ghz_per_v"] = [(high - low) / (2 * swing) for low, high in zip(lows, highs)]
    derived.update(curves.search_level(lows, highs, derived["kf_ghz_per_v"], derived["drift_ppm_per_k"],
                                       derived["vctl_v"], swing, typed["full_range_k"]))
    table["flags"], table["trim"] = dict(flags), dict(trims)
    table["generated"] += ", with the drawn vco, vi_mon's flags and fd_pump's trims"
    table["sources"].update({
        "band ends, kp_ghz_per_v, ki_mhz_per_v": "ring runs of this bench on the vco that signoff extract gives "
                                                 "from the drawn layout, gains at its band and vf for 8 GHz",
        "flags": "vi_mon sweep of this bench, vi - vctl where each flag crosses vdd/2",
        "trim": "fd_trim run of this bench, vf moved by one 8 ns trim_up and one trim_dn cycle"})
    return table


def acquisition(context, table, vctl, nbias, hold_v):
    """The drawn vco's figures at tt and the acquisition from both edges on every seed, the worst case kept."""
    flags = vi_mon_levels(context)
    trims = fd_trims(context, vctl, nbias)
    drawn = drawn_context(context)
    bands = blocks.vco_bands(drawn, vctl)
    code, low, high, vf = blocks.lock_point(bands, vctl)
    gains = blocks.port_gains(drawn, vctl, code, vf, hold_v)

    path = context.folder / "acquisition_flagged" / "curves.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(drawn_curves(table, bands, gains, flags, trims), indent=1) + "\n")
    found = model_acquisition.run(path, path.parent, seeds=SEEDS)
    figures = {f"vi_{key}": value for key, value in flags.items()}
    figures.update(trim_up_mv=trims["up_mv"], trim_dn_mv=trims["dn_mv"], drawn_band=float(code),
                   drawn_kf_ghz_per_v=(high - low) / 1e9 / (2 * blocks.VF_SWING),
                   drawn_kp_ghz_per_v=gains["kp_hz_per_v"] / 1e9, drawn_ki_mhz_per_v=gains["ki_hz_per_v"] / 1e6)
    figures.update(model_acquisition.worst_over_seeds(found, SEEDS, PREFIX))
    return figures
