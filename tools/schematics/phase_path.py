from sheet import Sheet, out_root


class PhaseSheet(Sheet):
    def __init__(self):
        super().__init__(__file__, ports_at=(-600, -960))

    def pins(self, kinds, names):
        for kind, name in zip(kinds, names):
            self.port({"i": "ipin", "o": "opin", "io": "iopin"}[kind], name)

    def npn(self, name, x, y, c, b, e, nx=1, note=None):
        self.device("npn", name, x, y, dict(c=c, b=b, e=e, s="vss"), note, nx=nx)

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1, m=1, note=None):
        self.device(kind, name, x, y, dict(d=d, g=g, s=s, b=b), note, w=w, l=l, ng=ng, m=m)

    def rppd(self, name, x, y, p, m, w, l, note=None):
        self.device("rppd", name, x, y, dict(p=p, m=m), note, (20, -60), w=w, l=l)

    def cmim(self, name, x, y, p, m, w, l, mult=1, note=None):
        self.device("cmim", name, x, y, dict(p=p, m=m), note, (20, -60), w=w, l=l, m=mult)

    def capa(self, name, x, y, p, m, value):
        self.device("capa", name, x, y, dict(p=p, m=m), value=value)


def alexander_pd():
    s = PhaseSheet()
    s.pins(["i"] * 10 + ["o"] * 4 + ["i", "io", "io"],
           "d0p d0n e0p e0n d1p d1n e1p e1n clkp clkn upp upn dnp dnn nbias vcc vss".split())
    s.text("window a: d0 e0 d1, retimed while clkp is high", -600, -1200)
    s.text("window b: d1 e1 and the next d0, retimed while clkp is low", -600, -1160)
    s.text("up = d xor e (clock late), dn = e xor next d (clock early)", -600, -1120)

    load = dict(w="1e-6", l="1.4e-6")
    caps = iter(range(1, 100))

    def loads(x, y, p, n, c="5f", note=None):
        s.rppd(f"R{p}", x, y, "vcc", p, note=note, **load)
        s.rppd(f"R{n}", x + 200, y, "vcc", n, **load)
        s.capa(f"C{next(caps)}", x + 400, y, p, "vss", c)
        s.capa(f"C{next(caps)}", x + 600, y, n, "vss", c)

    def tail(name, x, y, node, note=None):
        s.mos("nmos", name, x, y, node, "nbias", "vss", "vss", "4u", "0.5u", ng=2, m=6, note=note)

    # edge followers
    for k, (sig, x) in enumerate([("e0p", 0), ("e0n", 200), ("e1p", 400), ("e1n", 600)]):
        follower = sig[:2] + "f" + sig[2]
        s.npn(f"QF{k}", x, -800, "vcc", sig, follower, note="follower" if k == 0 else None)
        s.rppd(f"RF{k}", x + 20, -600, follower, "vss", w="1e-6", l="22.8e-6",
               note="6k, 0.25 mA" if k == 0 else None)

    # xor gates, a at collector level and b at follower level
    xors = [("upa", "d0", "e0f"), ("dna", "d1", "e0f"), ("upb", "d1", "e1f"), ("dnb", "d0", "e1f")]
    for k, (name, a, b) in enumerate(xors):
        x0, y0 = 1000 * k, 0
        loads(x0, y0, f"{name}p", f"{name}n", note="434 ohm, 270 mV at 0.63 mA" if k == 0 else None)
        s.npn(f"Q{name}1", x0, y0 + 200, f"{name}p", f"{a}p", f"{name}_x1", note=f"{name} = {a} xor {b[:2]}")
        s.npn(f"Q{name}2", x0 + 200, y0 + 200, f"{name}n", f"{a}n", f"{name}_x1")
        s.npn(f"Q{name}3", x0 + 400, y0 + 200, f"{name}n", f"{a}p", f"{name}_x2")
        s.npn(f"Q{name}4", x0 + 600, y0 + 200, f"{name}p", f"{a}n", f"{name}_x2")
        s.npn(f"Q{name}5", x0 + 100, y0 + 400, f"{name}_x1", f"{b}p", f"{name}_t")
        s.npn(f"Q{name}6", x0 + 500, y0 + 400, f"{name}_x2", f"{b}n", f"{name}_t")
        tail(f"M{name}", x0 + 300, y0 + 600, f"{name}_t", note="0.6 mA" if k == 0 else None)

    # retiming latches, window a holds while clkp is high and b while it is low
    latches = [("upa", "clkn", "clkp"), ("dna", "clkn", "clkp"), ("upb", "clkp", "clkn"), ("dnb", "clkp", "clkn")]
    for k, (name, track, hold) in enumerate(latches):
        x0, y0 = 1000 * k, 1000
        o = f"{name}_l"
        loads(x0, y0, f"{o}p", f"{o}n")
        s.npn(f"QL{name}1", x0, y0 + 200, f"{o}n", f"{name}p", f"{o}_ed", note="latch, tracks on " + track)
        s.npn(f"QL{name}2", x0 + 200, y0 + 200, f"{o}p", f"{name}n", f"{o}_ed")
        s.npn(f"QL{name}3", x0 + 400, y0 + 200, f"{o}n", f"{o}p", f"{o}_eh")
        s.npn(f"QL{name}4", x0 + 600, y0 + 200, f"{o}p", f"{o}n", f"{o}_eh")
        s.npn(f"QL{name}5", x0 + 100, y0 + 400, f"{o}_ed", track, f"{o}_t")
        s.npn(f"QL{name}6", x0 + 500, y0 + 400, f"{o}_eh", hold, f"{o}_t")
        tail(f"ML{name}", x0 + 300, y0 + 600, f"{o}_t")

    # output multiplexers, window a while clkp is high
    for k, (out, a, b) in enumerate([("up", "upa_l", "upb_l"), ("dn", "dna_l", "dnb_l")]):
        x0, y0 = 1000 * k, 2000
        loads(x0, y0, f"{out}p", f"{out}n", c="10f")
        s.npn(f"QM{out}1", x0, y0 + 200, f"{out}n", f"{a}p", f"{out}_ea", note="mux, a on clkp")
        s.npn(f"QM{out}2", x0 + 200, y0 + 200, f"{out}p", f"{a}n", f"{out}_ea")
        s.npn(f"QM{out}3", x0 + 400, y0 + 200, f"{out}n", f"{b}p", f"{out}_eb")
        s.npn(f"QM{out}4", x0 + 600, y0 + 200, f"{out}p", f"{b}n", f"{out}_eb")
        s.npn(f"QM{out}5", x0 + 100, y0 + 400, f"{out}_ea", "clkp", f"{out}_t")
        s.npn(f"QM{out}6", x0 + 500, y0 + 400, f"{out}_eb", "clkn", f"{out}_t")
        tail(f"MM{out}", x0 + 300, y0 + 600, f"{out}_t")
    return s


def sampler():
    s = PhaseSheet()
    s.pins(["i", "i", "i", "i", "o", "o", "i", "io", "io"], ["dp", "dn", "clkp", "clkn", "qp", "qn", "nbias", "vcc", "vss"])
    s.text("master tracks while clkp is low, slave while it is high", -600, -1100)

    load = dict(w="4e-6", l="1.7e-6")
    stages = {"m": ("mp", "mn", "dp", "dn", "clkn", "clkp", 0),
              "s": ("qp", "qn", "mp", "mn", "clkp", "clkn", 1400)}
    for stage, (op, on, ip, in_, track, hold, x0) in stages.items():
        tag = stage.upper()
        wire = "10f" if stage == "s" else "5f"
        s.rppd(f"R{tag}1", x0, -400, "vcc", op, note="128 ohm, 270 mV at 2.1 mA" if stage == "m" else "load", **load)
        s.rppd(f"R{tag}2", x0 + 200, -400, "vcc", on, **load)
        s.capa(f"C{tag}1", x0 + 400, -400, op, "vss", wire)
        s.capa(f"C{tag}2", x0 + 600, -400, on, "vss", wire)
        s.npn(f"Q{tag}1", x0, -200, on, ip, f"{stage}_ed", nx=2, note="track pair")
        s.npn(f"Q{tag}2", x0 + 200, -200, op, in_, f"{stage}_ed", nx=2)
        s.npn(f"Q{tag}3", x0 + 400, -200, on, op, f"{stage}_eh", nx=2, note="hold pair")
        s.npn(f"Q{tag}4", x0 + 600, -200, op, on, f"{stage}_eh", nx=2)
        s.npn(f"Q{tag}5", x0 + 100, 0, f"{stage}_ed", track, f"{stage}_tail", nx=2, note="clock pair, follower level")
        s.npn(f"Q{tag}6", x0 + 500, 0, f"{stage}_eh", hold, f"{stage}_tail", nx=2)
        s.mos("nmos", f"M{tag}1", x0 + 300, 200, f"{stage}_tail", "nbias", "vss", "vss", "4u", "0.5u", ng=2, m=19,
              note="2 mA tail, 19 units with the mirror offset")
    return s


if __name__ == "__main__":
    root = out_root()
    alexander_pd().save(root, "xschem/alexander_pd.sch")
    sampler().save(root, "xschem/sampler.sch")
