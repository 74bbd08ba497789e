"""Board channel for the lane benches: one lossy 50 ohm line a side.

Each side is a ladder of pi sections. The series arm carries the DC
resistance, the line inductance and parallel R-L branches whose resistance
rises as the square root of frequency (skin effect). The shunt arm carries
the line capacitance and series R-C branches whose conductance rises in
proportion to frequency (dielectric loss). A connector (series L, shunt C)
sits at each end. The sides are uncoupled, so SDD21 between 100 ohm
differential terminations equals S21 of one side between 50 ohm.

Run ``python3 -m waira.channel`` to rewrite spice/channel.sp and the loss
plot from the values below.
"""

import sys
from pathlib import Path

import numpy as np

from waira import spice
from waira.measure import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice/channel.sp"
PLOT = ROOT / "doc/img/channel_loss.png"

IMPEDANCE = 50.0
SECTIONS = 32
DELAY = 160e-12
TARGET_DB = 10.25
TARGET_FREQUENCY = 8e9
SKIN_SHARE = 0.45
SKIN_CORNERS = (0.3e9, 1.5e9, 7.5e9, 37.5e9)
DIELECTRIC_CORNERS = (0.3e9, 3e9, 30e9)
CONNECTOR_L = 0.15e-9
CONNECTOR_C = 0.08e-12
FIT_BAND = (0.2e9, 25e9)
DIGITS = 5


def _round(value):
    return float(f"{value:.{DIGITS}g}")


def _rise(frequency, corner):
    """Real part of (jf/fc) / (1 + jf/fc): 0 well below the corner, 1 above."""
    ratio = (np.asarray(frequency) / corner) ** 2
    return ratio / (1 + ratio)


def fit_branches(corners, exponent, constant=False):
    """Weights w_k so that const + sum w_k rise(f, f_k) follows (f / 8 GHz)^exponent.

    Least squares in relative error over the fit band. Returns (const, weights).
    """
    frequency = np.geomspace(*FIT_BAND, 200)
    columns = [_rise(frequency, corner) for corner in corners]
    if constant:
        columns.insert(0, np.ones_like(frequency))
    target = (frequency / TARGET_FREQUENCY) ** exponent
    basis = np.array(columns).T / target[:, None]
    weights = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)[0]
    if np.any(weights <= 0):
        raise ValueError(f"branch fit gave a weight of 0 or less: {weights}")
    return (weights[0], weights[1:]) if constant else (0.0, weights)


def design(scale):
    """Element values of one section and of the connector for a loss scale."""
    inductance = IMPEDANCE * DELAY / SECTIONS
    capacitance = DELAY / IMPEDANCE / SECTIONS
    nepers = scale * TARGET_DB / (20 / np.log(10)) / SECTIONS
    series_8g = 2 * IMPEDANCE * nepers * SKIN_SHARE
    shunt_8g = 2 / IMPEDANCE * nepers * (1 - SKIN_SHARE)

    dc, skin_weights = fit_branches(SKIN_CORNERS, 0.5, constant=True)
    skin = [(series_8g * weight, series_8g * weight / (2 * np.pi * corner))
            for weight, corner in zip(skin_weights, SKIN_CORNERS)]
    _, dielectric_weights = fit_branches(DIELECTRIC_CORNERS, 1.0)
    dielectric = [(1 / (shunt_8g * weight), shunt_8g * weight / (2 * np.pi * corner))
                  for weight, corner in zip(dielectric_weights, DIELECTRIC_CORNERS)]

    return {
        "r": _round(series_8g * dc), "l": _round(inductance), "c": _round(capacitance),
        "skin": [(_round(r), _round(l)) for r, l in skin],
        "dielectric": [(_round(r), _round(c)) for r, c in dielectric],
        "connector_l": _round(CONNECTOR_L), "connector_c": _round(CONNECTOR_C),
    }


def _series(values, omega):
    impedance = values["r"] + 1j * omega * values["l"]
    for r, l in values["skin"]:
        impedance = impedance + r * 1j * omega * l / (r + 1j * omega * l)
    return impedance


def _shunt(values, omega):
    admittance = 1j * omega * values["c"]
    for r, c in values["dielectric"]:
        admittance = admittance + 1j * omega * c / (1 + 1j * omega * r * c)
    return admittance


def abcd(values, frequency):
    """ABCD parameters of one side, arrays over frequency."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    one, zero = np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex)

    def chain(first, second):
        (a1, b1, c1, d1), (a2, b2, c2, d2) = first, second
        return (a1 * a2 + b1 * c2, a1 * b2 + b1 * d2, c1 * a2 + d1 * c2, c1 * b2 + d1 * d2)

    def series(impedance):
        return (one, impedance, zero, one)

    def shunt(admittance):
        return (one, zero, admittance, one)

    z, y = _series(values, omega), _shunt(values, omega)
    connector_l = series(1j * omega * values["connector_l"])
    connector_c = shunt(1j * omega * values["connector_c"])
    matrix = chain(connector_c, connector_l)
    matrix = chain(matrix, shunt(y / 2))
    for section in range(SECTIONS):
        matrix = chain(matrix, series(z))
        matrix = chain(matrix, shunt(y if section < SECTIONS - 1 else y / 2))
    matrix = chain(matrix, connector_l)
    return chain(matrix, connector_c)


def s21(values, frequency, reference=IMPEDANCE):
    a, b, c, d = abcd(values, frequency)
    return 2 / (a + b / reference + c * reference + d)


def sdd21_db(frequency, values=None):
    """SDD21 in dB (negative) of the channel as written in spice/channel.sp."""
    values = values or VALUES
    return 20 * np.log10(np.abs(s21(values, frequency)))


def trapezoid(times, width, edge, start=0.0):
    """One pulse of unit height: linear edges of the full time edge, width between half points."""
    times = np.asarray(times, dtype=float)
    corners = [start, start + edge, start + width, start + width + edge]
    return np.interp(times, corners, [0.0, 1.0, 1.0, 0.0])


def pulse_response(step, count, width, edge, start=0.0, values=None):
    """Load voltage of one side for a trapezoid of 1 V open circuit behind 50 ohm.

    The inverse FFT of S21 / 2 times the pulse spectrum, on count points
    step apart (the record must outlast the channel's tail, as it wraps).
    """
    values = values or VALUES
    times = np.arange(count) * step
    spectrum = np.fft.rfft(trapezoid(times, width, edge, start))
    frequency = np.fft.rfftfreq(count, step)
    return times, np.fft.irfft(spectrum * s21(values, frequency) / 2, count)


def calibrate(count=60):
    """Loss scale that puts SDD21 at 8 GHz on the target, by bisection."""
    low, high = 0.2, 5.0
    for _ in range(count):
        middle = (low + high) / 2
        if -sdd21_db(TARGET_FREQUENCY, design(middle))[0] < TARGET_DB:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def netlist(values):
    lines = ["* channel: one lossy 50 ohm line a side, written by waira/channel.py",
             "* (python3 -m waira.channel); edit the values there, not here",
             f"* {SECTIONS} pi sections, {DELAY * 1e12:g} ps, SDD21 "
             f"{sdd21_db(TARGET_FREQUENCY, values)[0]:.3f} dB at {TARGET_FREQUENCY / 1e9:g} GHz",
             ".subckt channel inp inn outp outn"]
    for side, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        first, last = f"{side}0", f"{side}{SECTIONS}"
        lines += [f"cc{side}in {start} 0 {values['connector_c']:g}",
                  f"lc{side}in {start} {first} {values['connector_l']:g}",
                  f"lc{side}out {last} {end} {values['connector_l']:g}",
                  f"cc{side}out {end} 0 {values['connector_c']:g}"]
        for section in range(SECTIONS):
            left, right = f"{side}{section}", f"{side}{section + 1}"
            name = f"{side}{section}"
            nodes = [left] + [f"{side}s{section}_{index}" for index in range(len(values["skin"]) + 1)] + [right]
            lines.append(f"r{name} {nodes[0]} {nodes[1]} {values['r']:g}")
            lines.append(f"l{name} {nodes[1]} {nodes[2]} {values['l']:g}")
            for index, (r, l) in enumerate(values["skin"]):
                lines.append(f"r{name}s{index} {nodes[index + 2]} {nodes[index + 3]} {r:g}")
                lines.append(f"l{name}s{index} {nodes[index + 2]} {nodes[index + 3]} {l:g}")
        for node in range(SECTIONS + 1):
            share = 0.5 if node in (0, SECTIONS) else 1.0
            name = f"{side}{node}"
            lines.append(f"c{name} {name} 0 {values['c'] * share:g}")
            for index, (r, c) in enumerate(values["dielectric"]):
                middle = f"{side}d{node}_{index}"
                lines.append(f"r{name}d{index} {name} {middle} {r / share:g}")
                lines.append(f"c{name}d{index} {middle} 0 {c * share:g}")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def _ac_deck(path, table):
    return f"""* channel sdd21
.include {path}
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac 1 180
rsp sp inp 50
rsn sn inn 50
xchannel inp inn outp outn channel
rlp outp 0 50
rln outn 0 50
.control
ac lin 400 50meg 20g
let sdd21 = db(v(outp) - v(outn))
meas ac sdd21_8g find sdd21 at=8e9
print sdd21_8g
wrdata {table} sdd21
.endc
.end
"""


def ngspice_sdd21(folder, path=NETLIST):
    """SDD21 of spice/channel.sp by ngspice AC between 50 ohm a side.

    Sources of 1 V and -1 V behind 50 ohm give 1 V differential on a matched
    load, so the differential output is SDD21 itself. Returns (frequency,
    sdd21_db, sdd21_db at 8 GHz).
    """
    folder = Path(folder)
    table = folder / "channel_sdd21.txt"
    log = spice.run(_ac_deck(Path(path).resolve(), table.resolve()), folder, name="channel_sdd21")
    at_8g = spice.values(log, ["sdd21_8g"])["sdd21_8g"]
    data = read_wrdata(table, ["sdd21"])
    return data["time"], data["sdd21"], at_8g


def channel_loss_db(folder, path=NETLIST):
    """Loss in dB (positive) at 8 GHz, measured by ngspice."""
    return -ngspice_sdd21(folder, path)[2]


def plot_loss(folder, image=PLOT, path=NETLIST):
    """SDD21 from 0 to 20 GHz, ngspice AC of spice/channel.sp with the ABCD curve over it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, measured, at_8g = ngspice_sdd21(folder, path)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency / 1e9, measured, label="ngspice AC, spice/channel.sp")
    axes.plot(frequency / 1e9, sdd21_db(frequency), "--", label="ABCD, waira/channel.py")
    axes.plot([TARGET_FREQUENCY / 1e9], [at_8g], "o", color="black")
    axes.annotate(f"{at_8g:.2f} dB at 8 GHz", (TARGET_FREQUENCY / 1e9, at_8g), (10, 10),
                  textcoords="offset points")
    axes.set(xlim=(0, 20), xlabel="frequency (GHz)", ylabel="SDD21 (dB)",
             title="Channel SDD21, 100 ohm terminations, pads excluded")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    plt.close(figure)
    return at_8g


VALUES = design(calibrate())


def main(argv=None):
    folder = Path(argv[0] if argv else ROOT / "build/run/channel/loss")
    NETLIST.parent.mkdir(parents=True, exist_ok=True)
    NETLIST.write_text(netlist(VALUES))
    at_8g = plot_loss(folder)
    print(f"sdd21_8g_abcd = {sdd21_db(TARGET_FREQUENCY)[0]:.4f}")
    print(f"sdd21_8g_ngspice = {at_8g:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
