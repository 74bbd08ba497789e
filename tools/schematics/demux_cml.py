from sheet import Sheet, out_root


def new_sheet(ports):
    s = Sheet(__file__, ports_at=(-400, -600))
    for kind, name, *beside in ports:
        s.port(kind, name, *beside)
    return s


def latch(s, prefix, x0, y0, d, clk_on, clk_off, q, tail_m, r_len, notes=False):
    """CML latch with data, cross and clock pairs over a MOS tail, transparent while clk_on is high."""
    dp, dn = d
    qp, qn = q
    e_d, e_x, tail = f"{prefix}_ed", f"{prefix}_ex", f"{prefix}_tail"
    s.device("rppd", f"R{prefix}1", x0, y0, dict(p="vcc", m=qp), "load" if notes else None, l=r_len)
    s.device("rppd", f"R{prefix}2", x0 + 200, y0, dict(p="vcc", m=qn), l=r_len)
    s.device("npn", f"Q{prefix}1", x0, y0 + 200, dict(c=qn, b=dp, e=e_d, s="vss"), "data pair" if notes else None)
    s.device("npn", f"Q{prefix}2", x0 + 200, y0 + 200, dict(c=qp, b=dn, e=e_d, s="vss"))
    s.device("npn", f"Q{prefix}3", x0 + 400, y0 + 200, dict(c=qn, b=qp, e=e_x, s="vss"), "cross pair" if notes else None)
    s.device("npn", f"Q{prefix}4", x0 + 600, y0 + 200, dict(c=qp, b=qn, e=e_x, s="vss"))
    s.device("npn", f"Q{prefix}5", x0 + 100, y0 + 400, dict(c=e_d, b=clk_on, e=tail, s="vss"),
             "clock pair" if notes else None)
    s.device("npn", f"Q{prefix}6", x0 + 500, y0 + 400, dict(c=e_x, b=clk_off, e=tail, s="vss"))
    s.device("nmos", f"M{prefix}1", x0 + 300, y0 + 600, dict(d=tail, g="nbias", s="vss", b="vss"),
             "tail" if notes else None, w="4u", l="0.5u", ng=2, m=tail_m)


def follower(s, name, x0, y0, base, out, m, r_len):
    s.device("npn", f"Q{name}", x0, y0, dict(c="vcc", b=base, e=out, s="vss"))
    s.device("rppd", f"R{name}", x0 + 20, y0 + 200, dict(p=out, m=f"{out}_r"), l=r_len)
    s.device("nmos", f"M{name}", x0, y0 + 400, dict(d=f"{out}_r", g="nbias", s="vss", b="vss"),
             w="4u", l="0.5u", ng=2, m=m)


def div2():
    s = new_sheet([("ipin", "clkp"), ("ipin", "clkn"), ("opin", "outp"), ("opin", "outn"),
                   ("opin", "ocp", "outp"), ("opin", "ocn", "outn"),
                   ("ipin", "nbias"), ("iopin", "vcc"), ("iopin", "vss")])
    s.text("0.7 mA a latch, 400 ohm for 280 mV", 0, -120)
    s.text("master: transparent while clk low, fed inverted from the slave", 0, -80)
    latch(s, "m", 0, 0, ("ocn", "ocp"), "clkn", "clkp", ("mp", "mn"), 7, "1.27e-6", notes=True)
    s.text("slave: transparent while clk high", 1000, -80)
    latch(s, "s", 1000, 0, ("mp", "mn"), "clkp", "clkn", ("ocp", "ocn"), 7, "1.27e-6")
    s.text("followers 0.8 mA, rppd keeps the tail drain under 1 V", 2000, -80)
    follower(s, "f1", 2000, 0, "ocp", "outp", 8, "3.1e-6")
    follower(s, "f2", 2200, 0, "ocn", "outn", 8, "3.1e-6")
    return s


def demux12():
    s = new_sheet([("ipin", "dp"), ("ipin", "dn"), ("ipin", "clkp"), ("ipin", "clkn"),
                   ("opin", "q0p"), ("opin", "q0n"), ("opin", "q1p"), ("opin", "q1n"),
                   ("ipin", "nbias"), ("iopin", "vcc"), ("iopin", "vss")])
    s.text("0.5 mA a latch, 560 ohm for 280 mV", 0, -120)
    s.text("q0: master-slave, taken on clkp rising", 0, -80)
    latch(s, "a", 0, 0, ("dp", "dn"), "clkn", "clkp", ("ap", "an"), 5, "1.88e-6", notes=True)
    latch(s, "b", 1000, 0, ("ap", "an"), "clkp", "clkn", ("q0p", "q0n"), 5, "1.88e-6")
    s.text("q1: taken on clkp falling, delayed to the rising edge", 0, 920)
    latch(s, "c", 0, 1000, ("dp", "dn"), "clkp", "clkn", ("cp", "cn"), 5, "1.88e-6")
    latch(s, "d", 1000, 1000, ("cp", "cn"), "clkn", "clkp", ("dp2", "dn2"), 5, "1.88e-6")
    latch(s, "e", 2000, 1000, ("dp2", "dn2"), "clkp", "clkn", ("q1p", "q1n"), 5, "1.88e-6")
    return s


def cml2cmos():
    s = new_sheet([("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("ipin", "nbias"),
                   ("iopin", "vcc"), ("iopin", "vdd"), ("iopin", "vss")])
    s.text("followers and 0.65 dividers: gates stay under 1.2 V with or without bias", 0, -120)
    s.device("npn", "Q1", 0, 0, dict(c="vcc", b="inp", e="ep", s="vss"))
    s.device("npn", "Q2", 200, 0, dict(c="vcc", b="inn", e="en", s="vss"))
    s.device("rppd", "R1", 20, 200, dict(p="ep", m="gp"), "3.5k", l="13.2e-6")
    s.device("rppd", "R2", 20, 400, dict(p="gp", m="vss"), "6.5k", l="24.7e-6")
    s.device("rppd", "R3", 220, 200, dict(p="en", m="gn"), l="13.2e-6")
    s.device("rppd", "R4", 220, 400, dict(p="gn", m="vss"), l="24.7e-6")
    s.text("comparator on vdd", 600, -120)
    s.device("pmos", "M4", 600, 0, dict(s="vdd", g="o1", d="o1", b="vdd"), "mirror load", w="8u")
    s.device("pmos", "M5", 800, 0, dict(s="vdd", g="o1", d="o2", b="vdd"), w="8u")
    s.device("nmos", "M1", 600, 200, dict(d="o1", g="gp", s="cs", b="vss"), "input pair", w="8u")
    s.device("nmos", "M2", 800, 200, dict(d="o2", g="gn", s="cs", b="vss"), w="8u")
    s.device("nmos", "M3", 700, 400, dict(d="cs", g="nbias", s="vss", b="vss"), "0.4 mA tail",
             w="4u", l="0.5u", ng=2, m=4)
    s.text("inverters", 1100, -120)
    s.device("pmos", "M6", 1100, 0, dict(s="vdd", g="o2", d="ob", b="vdd"), w="3u")
    s.device("nmos", "M7", 1100, 200, dict(d="ob", g="o2", s="vss", b="vss"), w="2u")
    s.device("pmos", "M8", 1300, 0, dict(s="vdd", g="ob", d="out", b="vdd"), w="4u")
    s.device("nmos", "M9", 1300, 200, dict(d="out", g="ob", s="vss", b="vss"), w="2u")
    return s


if __name__ == "__main__":
    root = out_root()
    div2().save(root, "xschem/div2.sch")
    demux12().save(root, "xschem/demux12.sch")
    cml2cmos().save(root, "xschem/cml2cmos.sch")
