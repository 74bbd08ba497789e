import argparse
from pathlib import Path

from sheet import ROOT, Sheet, deck, save

UNIT = 0.1e-3
SWING = 0.3
TR = 20e-12
UI = 62.5e-12
START = 100e-12
# coarsest limit whose event counts and times agreed with 0.5 ps
STEP_LIMIT = 2e-12


def rppd_l(ohms, w=1.0):
    """rppd length in um for a target resistance at tt (70 ohm of ends plus 257 ohm/sq at w = 1 um)."""
    return round(max((ohms - 70.0 / w) * w / 257.0, 0.4), 2)


class RowSheet(Sheet):
    """Devices placed left to right, 200 apart, in rows 400 apart, each row under its title."""

    def __init__(self):
        super().__init__(__file__, ports_at=(-600, -1200))
        self.x = 0
        self.y = 0
        self.first_row = True

    def ports_of(self, kinds):
        for kind, name in kinds:
            self.port(kind, name)

    def row(self, title):
        self.y += 0 if self.first_row else 400
        self.x = 0
        self.first_row = False
        self.text(title, -200, self.y - 120)

    def place(self, kind, name, nets, note, **values):
        self.device(kind, name, self.x, self.y, nets, note, (30, -70), **values)
        self.x += 200

    def npn(self, name, c, b, e, nx=1, note=None):
        self.place("npn", name, dict(c=c, b=b, e=e, s="vss"), note, nx=nx)

    def nmos(self, name, d, g, s, w="4u", l="0.5u", ng=2, m=1, note=None):
        self.place("nmos", name, dict(d=d, g=g, s=s, b="vss"), note, w=w, l=l, ng=ng, m=m)

    def rppd(self, name, p, m, ohms, w=1.0, note=None):
        self.place("rppd", name, dict(p=p, m=m), note, w=f"{w}e-6", l=f"{rppd_l(ohms, w)}e-6")


def pair(net):
    return net if isinstance(net, tuple) else (f"{net}_p", f"{net}_n")


def fd():
    s = RowSheet()
    s.ports_of([("ipin", n) for n in "p0p p0n p1p p1n p2p p2n p3p p3n dp dn".split()]
               + [("opin", n) for n in "upp upn dnp dnn".split()]
               + [("ipin", "nbias"), ("iopin", "vcc"), ("iopin", "vss")])

    def load(name, net, ohms, note=None):
        s.rppd(name, "vcc", net, ohms=ohms, note=note)

    def tail(name, node, m, note=None):
        s.nmos(name, node, "nbias", "vss", m=m, note=note)

    def follower(name, inp, out, m, nx=1, drop=0.5, note=None):
        s.npn(f"Q{name}", "vcc", inp, out, nx=nx, note=note)
        s.rppd(f"R{name}", out, f"{out}_r", ohms=drop / (m * UNIT))
        tail(f"M{name}", f"{out}_r", m)

    def gilbert(name, a, b, out, m, note=None):
        (a_p, a_n), (b_p, b_n) = pair(a), pair(b)
        # b = 1 steers the tail to the left quad, where out = not a
        s.npn(f"Q{name}1", f"{name}_l", b_p, f"{name}_t", note=note)
        s.npn(f"Q{name}2", f"{name}_r", b_n, f"{name}_t")
        s.npn(f"Q{name}3", f"{out}_p", a_p, f"{name}_l")
        s.npn(f"Q{name}4", f"{out}_n", a_n, f"{name}_l")
        s.npn(f"Q{name}5", f"{out}_n", a_p, f"{name}_r")
        s.npn(f"Q{name}6", f"{out}_p", a_n, f"{name}_r")
        tail(f"M{name}", f"{name}_t", m)

    def steered(name, select_a, select_b, a, b, out, m, note=None):
        s.npn(f"Q{name}1", f"{name}_l", select_a, f"{name}_t", note=note)
        s.npn(f"Q{name}2", f"{name}_r", select_b, f"{name}_t")
        s.npn(f"Q{name}3", f"{out}_n", f"{a}_p", f"{name}_l")
        s.npn(f"Q{name}4", f"{out}_p", f"{a}_n", f"{name}_l")
        s.npn(f"Q{name}5", f"{out}_n", f"{b}_p", f"{name}_r")
        s.npn(f"Q{name}6", f"{out}_p", f"{b}_n", f"{name}_r")
        tail(f"M{name}", f"{name}_t", m)
        load(f"R{name}1", f"{out}_p", SWING / (m * UNIT))
        load(f"R{name}2", f"{out}_n", SWING / (m * UNIT))

    def latch(name, d, track, hold, q, m, note=None):
        steered(name, track, hold, d, q, q, m, note)

    def mux(name, a, b, select_a, select_b, out, m, note=None):
        steered(name, select_a, select_b, a, b, out, m, note)

    def gate_and(name, e, x, out, m, note=None):
        out_p, out_n = pair(out)
        s.npn(f"Q{name}1", f"{name}_l", f"{e}_p", f"{name}_t", note=note)
        s.npn(f"Q{name}2", f"{name}_r", f"{e}_n", f"{name}_t")
        s.npn(f"Q{name}3", out_n, f"{x}_p", f"{name}_l")
        s.npn(f"Q{name}4", out_p, f"{x}_n", f"{name}_l")
        s.npn(f"Q{name}5", out_p, "vcc", f"{name}_r", note="keeps the idle side under vce_max")
        tail(f"M{name}", f"{name}_t", m)
        load(f"R{name}1", out_p, SWING / (m * UNIT))
        load(f"R{name}2", out_n, SWING / (m * UNIT))

    s.row("phase followers, one per ring output so that every stage sees the same load")
    for phase in "0123":
        for side in "pn":
            follower(f"f{phase}{side}", f"p{phase}{side}", f"p{phase}_f_{side}", 2,
                     note="0.2 mA" if phase + side == "0p" else None)
    s.row("reference x = p0 xor p2, both inputs in both quads so their delays match")
    gilbert("xa", ("p0p", "p0n"), "p2_f", "refx", 4, note="0.4 mA each")
    gilbert("xb", ("p2p", "p2n"), "p0_f", "refx", 4)
    load("Rx1", "refx_p", SWING / (8 * UNIT), note="375 ohm")
    load("Rx2", "refx_n", SWING / (8 * UNIT))
    s.row("reference y = p1 xor p3")
    gilbert("ya", ("p1p", "p1n"), "p3_f", "refy", 4)
    gilbert("yb", ("p3p", "p3n"), "p1_f", "refy", 4)
    load("Ry1", "refy_p", SWING / (8 * UNIT))
    load("Ry2", "refy_n", SWING / (8 * UNIT))

    s.row("data buffer and clock followers")
    s.npn("Qb1", "dbuf_n", "dp", "b_t", nx=2, note="collector-level input")
    s.npn("Qb2", "dbuf_p", "dn", "b_t", nx=2)
    s.rppd("Rb3", "b_t", "b_tr", ohms=2000, note="keeps the tail drain under 1.32 V")
    tail("Mb", "b_tr", 3, note="0.3 mA, slow on purpose to match the latch lag")
    load("Rb1", "dbuf_p", 1000)
    load("Rb2", "dbuf_n", 1000)
    follower("fcp", "dbuf_p", "clk_p", 6, nx=2, note="0.6 mA, 9 pair bases")
    follower("fcn", "dbuf_n", "clk_n", 6, nx=2)

    s.row("double-edge sampling of y and x: latch_rise captures on the rising data edge")
    latch("yr", "refy", "clk_n", "clk_p", "y_rise", 5, note="0.5 mA")
    latch("yf", "refy", "clk_p", "clk_n", "y_fall", 5)
    mux("yn", "y_rise", "y_fall", "clk_p", "clk_n", "y_now", 4)
    s.row("x at the latest edge")
    latch("xr", "refx", "clk_n", "clk_p", "x_rise", 5)
    latch("xf", "refx", "clk_p", "clk_n", "x_fall", 5)
    mux("xn", "x_rise", "x_fall", "clk_p", "clk_n", "x_now", 4)
    s.row("y at the edge before")
    latch("lr", "y_fall", "clk_n", "clk_p", "ylast_rise", 3, note="0.3 mA")
    latch("lf", "y_rise", "clk_p", "clk_n", "ylast_fall", 3)
    mux("ln", "ylast_rise", "ylast_fall", "clk_p", "clk_n", "y_last", 3)

    s.row("event = y changed, turn = x xor y, up = event and turn")
    follower("fyp", "y_now_p", "y_now_f_p", 2)
    follower("fyn", "y_now_n", "y_now_f_n", 2)
    gilbert("ev", "y_last", "y_now_f", "event", 3)
    load("Rev1", "event_p", 1000)
    load("Rev2", "event_n", 1000)
    gilbert("tu", "x_now", "y_now_f", "turn", 3)
    load("Rtu1", "turn_p", 1000)
    load("Rtu2", "turn_n", 1000)
    s.row("outputs")
    follower("fep", "event_p", "event_f_p", 2)
    follower("fen", "event_n", "event_f_n", 2)
    gate_and("up", "event_f", "turn", ("upp", "upn"), 3)
    # dn takes turn inverted
    s.npn("Qdn1", "dn_l", "event_f_p", "dn_t")
    s.npn("Qdn2", "dn_r", "event_f_n", "dn_t")
    s.npn("Qdn3", "dnn", "turn_n", "dn_l")
    s.npn("Qdn4", "dnp", "turn_p", "dn_l")
    s.npn("Qdn5", "dnp", "vcc", "dn_r")
    tail("Mdn", "dn_t", 3)
    load("Rdn1", "dnp", 1000)
    load("Rdn2", "dnn", 1000)
    return s


def fmt(seconds):
    return f"{seconds * 1e12:.4f}p"


def ring(tag, period, period_text):
    lines = []
    for k in range(4):
        td = START + k * period / 8
        pw = period / 2 - TR
        lines.append(f"v{tag}_{k}p {tag}_s{k}p 0 pulse({{vcc-0.3}} {{vcc}} {fmt(td)} {fmt(TR)} {fmt(TR)} {fmt(pw)} {period_text})")
        lines.append(f"v{tag}_{k}n {tag}_s{k}n 0 pulse({{vcc}} {{vcc-0.3}} {fmt(td)} {fmt(TR)} {fmt(TR)} {fmt(pw)} {period_text})")
        lines.append(f"r{tag}_{k}p {tag}_s{k}p {tag}_p{k}p 100")
        lines.append(f"r{tag}_{k}n {tag}_s{k}n {tag}_p{k}n 100")
    return lines


def detector(tag):
    pins = " ".join(f"{tag}_p{k}{side}" for k in range(4) for side in "pn")
    lines = [f"x{tag} {pins} {tag}_dp {tag}_dn {tag}_upp {tag}_upn {tag}_dnp {tag}_dnn nbias vcc 0 fd"]
    for net in ("upp", "upn", "dnp", "dnn"):
        lines.append(f"xq{tag}_{net} vcc {tag}_{net} {tag}_{net}_e 0 npn13G2 Nx=1")
        lines.append(f"xr{tag}_{net} {tag}_{net}_e {tag}_{net}_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0")
        lines.append(f"xm{tag}_{net} {tag}_{net}_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1")
    return lines


def counts(tag, suffix=""):
    return [f"let u = (v({tag}_upp) - v({tag}_upn)) gt 0.15",
            f"let d = (v({tag}_dnp) - v({tag}_dnn)) gt 0.15",
            "let ru = ((u[1,n-1] - u[0,n-2]) gt 0.5) * window",
            "let rd = ((d[1,n-1] - d[0,n-2]) gt 0.5) * window",
            f"let up_{tag}{suffix} = mean(ru) * length(ru)",
            f"let dn_{tag}{suffix} = mean(rd) * length(rd)",
            f"let net_{tag}{suffix} = up_{tag}{suffix} - dn_{tag}{suffix}",
            f"print up_{tag}{suffix} dn_{tag}{suffix} net_{tag}{suffix}"]


COUNTING = ["* pulses counted where up or dn rises through half its swing, after 2 ns of start-up",
            "let keep = time gt 2n", "let n = length(time)", "let window = keep[1,n-1]"]


def fd_tran():
    cases = [("p100m_1010", 8.1e9, "1010", 0.0), ("p100m_1100", 8.1e9, "1100", 0.0),
             ("m100m_1010", 7.9e9, "1010", 0.0), ("m100m_1100", 7.9e9, "1100", 0.0),
             ("lock_m02", 8.0e9, "1010", -0.2), ("lock_p02", 8.0e9, "1100", +0.2)]
    lines = ["* fd_tran: event counts and sign at +-100 MHz on 1010 and 1100 data, silence at lock +-0.2 UI",
             ".option reltol=1e-3", "",
             "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "vctl vctl 0 1.6",
             "ibias vcc nbias 100u", "xmbias nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1", "",
             "* ring phases and data at collector level through 100 ohm, each output loaded by a copy of the pump input follower"]
    for tag, fvco, pattern, offset in cases:
        period = 1 / fvco
        lines.append(f"* {tag}")
        lines += ring(tag, period, fmt(period))
        bits = {"1010": 1, "1100": 2}[pattern]
        # first data edge on the p2 crossing of the bench sources, moved by offset
        delay = START + 2 * period / 8 + 4 * UI + offset * UI
        lines.append(f"v{tag}_dp {tag}_sdp 0 pulse({{vcc-0.3}} {{vcc}} {fmt(delay)} {fmt(TR)} {fmt(TR)} {fmt(bits * UI - TR)} {fmt(2 * bits * UI)})")
        lines.append(f"v{tag}_dn {tag}_sdn 0 pulse({{vcc}} {{vcc-0.3}} {fmt(delay)} {fmt(TR)} {fmt(TR)} {fmt(bits * UI - TR)} {fmt(2 * bits * UI)})")
        lines.append(f"r{tag}_dp {tag}_sdp {tag}_dp 100")
        lines.append(f"r{tag}_dn {tag}_sdn {tag}_dn 100")
        lines += detector(tag)

    lines += ["", ".control", f"tran 0.5p 20n 0 {STEP_LIMIT * 1e12:g}p", ""] + COUNTING
    for tag, *_ in cases:
        lines += counts(tag)
    lines += ["", "* data edge against the p2 crossing at the pins, lock cases"]
    for tag in ("lock_m02", "lock_p02"):
        lines += [f"meas tran tp2 when v({tag}_p2p)=v({tag}_p2n) rise=40",
                  f"meas tran tdata when v({tag}_dp)=v({tag}_dn) cross=1 from=$&tp2",
                  "let lag = (tdata - tp2) / 62.5p",
                  f"let offset_ui_{tag} = lag - floor(lag + 0.5)",
                  f"print offset_ui_{tag}"]
    lines += ["meas tran i_vcc avg i(vcc) from=2n to=20n",
              f"let fd_vcc_ma = -1e3 * i_vcc / {len(cases)} - 0.4",
              "print fd_vcc_ma", ".endc"]
    return "\n".join(lines) + "\n"


def prbs31(count):
    # the bits after the all-ones seed, equal to waira.prbs.prbs31(count + 31)[31:]. The copy stays here
    # because a script run from tools/schematics cannot import waira without a path change
    state = (1 << 31) - 1
    bits = []
    for _ in range(count):
        new = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | new) & ((1 << 31) - 1)
        bits.append(new)
    return bits


def pwl(bits, high, low, first=START, digits=1):
    points = [("0", low if bits[0] == 0 else high)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = first + index * UI
            points.append((f"{(edge - TR / 2) * 1e12:.{digits}f}p", high if bits[index - 1] else low))
            points.append((f"{(edge + TR / 2) * 1e12:.{digits}f}p", high if bits[index] else low))
    words = " ".join(f"{t} {v}" for t, v in points).split()
    chunks = [" ".join(words[i:i + 20]) for i in range(0, len(words), 20)]
    return "pwl(\n+ " + "\n+ ".join(chunks) + ")"


R1_OFFSETS = [("p1m", 1e6), ("m1m", -1e6), ("p10m", 10e6), ("m10m", -10e6), ("p100m", 100e6), ("m100m", -100e6)]
R1_PATTERNS = ["prbs31", "1010", "1100"]
R1_COUNT_FROM = 2e-9
R1_START_UI = 0.2
R1_TRAVEL_UI = 0.75
R1_LOCK_STOP = 20e-9
R1_PRBS_SKIP = 100000
R1_EVENTS_PRINTED = 200


def r1_cases():
    cases = [(f"{name}_{pattern}", delta, pattern, R1_START_UI if delta > 0 else -R1_START_UI)
             for name, delta in R1_OFFSETS for pattern in R1_PATTERNS]
    return cases + [("lock_m02_1010", 0.0, "1010", -0.2), ("lock_p02_1100", 0.0, "1100", 0.2)]


def event_times(tag):
    lines = ["* counted rises, latest first, interpolated to the 0.15 V crossing"]
    for kind, rises in (("up", "ru"), ("dn", "rd")):
        lines += [f"let swing = v({tag}_{kind}p) - v({tag}_{kind}n)",
                  f"let slope = (swing[1,n-1] - swing[0,n-2]) * {rises} + 1 - {rises}",
                  f"let at = (time[0,n-2] + (0.15 - swing[0,n-2]) * (time[1,n-1] - time[0,n-2]) / slope) * {rises}",
                  f"let last = floor({kind}_{tag} + 0.5)",
                  f"if last > {R1_EVENTS_PRINTED}", f"  let last = {R1_EVENTS_PRINTED}", "end",
                  "let k = 0",
                  "while k < last",
                  f"  let {kind}_at = vecmax(at)",
                  f"  print {kind}_at",
                  f"  let at = at * (at lt {kind}_at)",
                  "  let k = k + 1",
                  "end"]
    return lines


def r1_case(tag, delta, pattern, start_ui, tmax=STEP_LIMIT):
    period = 1 / (8e9 + delta)
    drift = delta / 8e9
    stop = R1_COUNT_FROM + (R1_TRAVEL_UI / abs(drift) * UI if delta else R1_LOCK_STOP - R1_COUNT_FROM)
    # data crossings placed so that the phase to the p2 crossings is start_ui when counting starts
    clock = START + period / 4 + TR / 2
    first = clock + start_ui * UI - drift * (R1_COUNT_FROM - clock)
    lines = [f"* fd_r1 {tag}: ring at {(8e9 + delta) / 1e9:.4f} GHz, {pattern} data, "
             f"phase {start_ui:+.2f} UI from the p2 crossing at {R1_COUNT_FROM * 1e9:.0f} ns",
             ".option reltol=1e-3", "",
             "vcc vcc 0 {vcc}",
             "ibias vcc nbias 100u", "xmbias nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1", ""]
    if delta:
        lines.append(f"* the phase moves {R1_TRAVEL_UI} UI by {stop * 1e9:.2f} ns, across two y boundaries")
    lines += ring(tag, period, f"{period * 1e12:.6f}p")
    if pattern == "prbs31":
        bits = prbs31(R1_PRBS_SKIP + int(stop / UI) + 2)[R1_PRBS_SKIP:]
        lines += [f"* PRBS31 (x^31 + x^28 + 1, all ones at start) from bit {R1_PRBS_SKIP}, past the seed's long runs",
                  f"v{tag}_dp_dc {tag}_sdp_dc 0 {{vcc-0.3}}", f"v{tag}_dn_dc {tag}_sdn_dc 0 {{vcc-0.3}}",
                  f"v{tag}_dp {tag}_sdp {tag}_sdp_dc " + pwl(bits, "0.3", "0", first, digits=3),
                  f"v{tag}_dn {tag}_sdn {tag}_sdn_dc " + pwl(bits, "0", "0.3", first, digits=3)]
    else:
        bits = {"1010": 1, "1100": 2}[pattern]
        delay = first + 4 * UI - TR / 2
        lines.append(f"v{tag}_dp {tag}_sdp 0 pulse({{vcc-0.3}} {{vcc}} {fmt(delay)} {fmt(TR)} {fmt(TR)} {fmt(bits * UI - TR)} {fmt(2 * bits * UI)})")
        lines.append(f"v{tag}_dn {tag}_sdn 0 pulse({{vcc}} {{vcc-0.3}} {fmt(delay)} {fmt(TR)} {fmt(TR)} {fmt(bits * UI - TR)} {fmt(2 * bits * UI)})")
    lines += [f"r{tag}_dp {tag}_sdp {tag}_dp 100", f"r{tag}_dn {tag}_sdn {tag}_dn 100"]
    lines += detector(tag)
    outputs = " ".join(f"{tag}_{net}" for net in ("upp", "upn", "dnp", "dnn"))
    lines += ["", ".control", f"save {outputs}", f"tran 0.5p {stop * 1e9:.4f}n 0 {tmax * 1e12:g}p",
              "rusage time tranpoints", ""] + COUNTING + counts(tag) + event_times(tag) + [".endc"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT, help="repository root to write into")
    parser.add_argument("--r1", action="store_true", help="write only the R1 case decks into build/run/fd_r1/decks")
    parser.add_argument("--tmax", type=float, default=STEP_LIMIT, help="step limit of the R1 case decks, seconds")
    args = parser.parse_args()
    if args.r1:
        for tag, delta, pattern, start_ui in r1_cases():
            save(args.out, f"build/run/fd_r1/decks/{tag}.sp", deck(__file__, r1_case(tag, delta, pattern, start_ui, args.tmax)))
    else:
        fd().save(args.out, "xschem/fd.sch")
        save(args.out, "benches/blocks/fd_tran.sp", deck(__file__, fd_tran()))
