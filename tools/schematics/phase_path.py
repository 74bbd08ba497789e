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

    def capa(self, name, x, y, p, m, value):
        self.device("capa", name, x, y, dict(p=p, m=m), value=value)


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
    sampler().save(root, "xschem/sampler.sch")
