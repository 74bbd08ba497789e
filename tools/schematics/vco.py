from sheet import ROOT, Sheet, deck, out_root, save

BIAS = "xbias nbias vctl vcc vdd 0 bias\n"


class VcoSheet(Sheet):
    def add(self, kind, name, x, y, nets, note=None, **values):
        if kind == "npn":
            nets = dict(nets, s=nets.get("s", "vss"))
        if kind == "nmos":
            nets = dict(nets, b=nets.get("b", "vss"))
        if kind == "pmos":
            nets = dict(nets, b=nets.get("b", "vcc"))
        self.device(kind, name, x, y, nets, note, **values)


def vco():
    s = VcoSheet(__file__)
    for kind, name in [("ipin", "vf"), ("ipin", "vp"), ("ipin", "vi"), ("iopin", "iband"), ("ipin", "vctl"),
                       ("opin", "p0p"), ("opin", "p0n"), ("opin", "p1p"), ("opin", "p1n"), ("opin", "p2p"),
                       ("opin", "p2n"), ("opin", "p3p"), ("opin", "p3n"), ("ipin", "nbias"), ("iopin", "vcc"),
                       ("iopin", "vss")]:
        s.port(kind, name)

    cell = dict(w="4u", l="0.25u", ng=2)
    pcell = dict(w="1u", l="0.25u", ng=1)

    # ring stages
    for k in range(4):
        x0 = 400 + k * 1200
        inp, inn = ("p3n", "p3p") if k == 0 else (f"p{k - 1}p", f"p{k - 1}n")
        op, on = f"p{k}p", f"p{k}n"
        first = k == 0

        def note(words):
            return words if first else None

        s.add("rppd", f"RP{k}", x0, -600, dict(p="vcc", m=op), note("150 ohm, 0.3 V at 2 mA"), w="2e-6", l="0.9e-6")
        s.add("rppd", f"RN{k}", x0 + 200, -600, dict(p="vcc", m=on), w="2e-6", l="0.9e-6")
        s.add("npn", f"QM{k}A", x0, -400, dict(c=on, b=inp, e=f"em{k}"), note("main pair"), nx=2)
        s.add("npn", f"QM{k}B", x0 + 200, -400, dict(c=op, b=inn, e=f"em{k}"), nx=2)
        s.add("npn", f"QL{k}A", x0 + 400, -400, dict(c=on, b=op, e=f"el{k}"), note("latch pair"), nx=2)
        s.add("npn", f"QL{k}B", x0 + 600, -400, dict(c=op, b=on, e=f"el{k}"), nx=2)
        s.add("npn", f"QCM{k}", x0, -200, dict(c=f"em{k}", b="vcas", e=f"am{k}"), note("tail cascodes"), nx=2)
        s.add("npn", f"QCL{k}", x0 + 400, -200, dict(c=f"el{k}", b="vcas", e=f"al{k}"), nx=2)
        s.add("nmos", f"MM{k}", x0, 0, dict(d=f"am{k}", g="nfast", s="vss"), note("5x fast reference"), m=10, **cell)
        s.add("nmos", f"ML{k}", x0 + 400, 0, dict(d=f"al{k}", g="nslow", s="vss"), note("5x slow reference"),
              m=10, **cell)
        s.add("pmos", f"MVP{k}A", x0 + 800, -600, dict(s=op, g="vp", d=op), note("vp varactors"), w="0.7u", l="0.5u")
        s.add("pmos", f"MVP{k}B", x0 + 1000, -600, dict(s=on, g="vp", d=on), w="0.7u", l="0.5u")
        s.add("pmos", f"MVI{k}A", x0 + 800, -400, dict(s=op, g="vi", d=op), note("vi varactors"), w="0.15u", l="0.15u")
        s.add("pmos", f"MVI{k}B", x0 + 1000, -400, dict(s=on, g="vi", d=on), w="0.15u", l="0.15u")
        if k in (1, 3):
            s.add("rppd", f"RDP{k}", x0 + 800, -200, dict(p="vcc", m=f"dp{k}"), note("dummy clk_buf input"),
                  w="2e-6", l="1.08e-6")
            s.add("rppd", f"RDN{k}", x0 + 1000, -200, dict(p="vcc", m=f"dn{k}"), w="2e-6", l="1.08e-6")
            s.add("npn", f"QD{k}A", x0 + 800, 0, dict(c=f"dn{k}", b=op, e=f"de{k}"), nx=1)
            s.add("npn", f"QD{k}B", x0 + 1000, 0, dict(c=f"dp{k}", b=on, e=f"de{k}"), nx=1)
            s.add("rppd", f"RDT{k}", x0 + 800, 200, dict(p=f"de{k}", m=f"dt{k}"), w="2e-6", l="1.67e-6")
            s.add("nmos", f"MD{k}", x0 + 1000, 200, dict(d=f"dt{k}", g="nbias", s="vss"), w="4u", l="0.5u", ng=2, m=15)

    # cascode bias
    s.add("rppd", "RCAS", 0, 400, dict(p="vcc", m="vcas"), "about 50 uA into the vcas stack", w="0.5e-6", l="22e-6", b=1)
    s.add("npn", "QVC", 200, 400, dict(c="vcas", b="vcas", e="vce"), nx=1)
    s.add("nmos", "MVC", 400, 400, dict(d="vce", g="vce", s="vss"), **cell)

    # total reference
    s.add("nmos", "M0", 0, 800, dict(d="a0", g="nbias", s="vss"), "400 uA total reference", w="4u", l="0.5u", ng=2, m=4)
    s.add("npn", "QC0", 0, 600, dict(c="c0", b="vcas", e="a0"), nx=1)
    s.add("rppd", "RC0", -200, 600, dict(p="pt", m="c0"), "0.2 V off the cascode vce", w="1e-6", l="1.8e-6")
    s.add("pmos", "MP0", 200, 600, dict(s="vcc", g="pt", d="pt"), m=32, **pcell)
    s.add("pmos", "MP3", 400, 600, dict(s="vcc", g="pt", d="sl"), "total into the slow node", m=32, **pcell)
    s.add("pmos", "MP4", 600, 600, dict(s="vcc", g="pt", d="yf"), "fast floor", m=10, **pcell)

    # band and vf into the fast node
    s.add("pmos", "MP1", 800, 600, dict(s="vcc", g="iband", d="iband"), "band current sinks here", m=11, **pcell)
    s.add("pmos", "MP2", 1000, 600, dict(s="vcc", g="iband", d="yf"), m=4, **pcell)
    s.add("pmos", "MFT1", 1200, 400, dict(s="vcc", g="pt", d="sfa"),
          "vf transconductor, gates only so Cf sees no dc load", m=3, **pcell)
    s.add("pmos", "MFT2", 1400, 400, dict(s="vcc", g="pt", d="sfb"), m=3, **pcell)
    s.add("pmos", "MFA", 1200, 600, dict(s="sfa", g="vf", d="fdump"), w="4u", l="0.25u", ng=2)
    s.add("pmos", "MFB", 1400, 600, dict(s="sfb", g="vctl", d="yf"), w="4u", l="0.25u", ng=2)
    s.add("rppd", "RF", 1300, 800, dict(p="sfa", m="sfb"), "sets kf", w="0.5e-6", l="12e-6", b=0)
    s.add("npn", "QFD", 1600, 800, dict(c="fdump", b="fdump", e="fdn"), nx=1)
    s.add("nmos", "MFD", 1600, 1000, dict(d="fdn", g="fdn", s="vss"), "narrow, keeps fdump within 1.32 V of vcc",
          w="0.5u", l="0.5u")
    s.add("npn", "QFL", 1800, 600, dict(c="iband", b="pt", e="afl"),
          "floor keeps iband off the rails, base on pt for vce", nx=1)
    s.add("nmos", "MFL", 1800, 800, dict(d="afl", g="nbias", s="vss"), w="4u", l="0.5u", ng=2)

    # fast and slow references
    s.add("npn", "QDF", 2000, 600, dict(c="yf", b="yf", e="yfe"), "fast reference", nx=1)
    s.add("rppd", "RYF", 2200, 700, dict(p="yfe", m="nfast"), "lifts yf off vcc - 1.32 V", w="1e-6", l="1e-6")
    s.add("nmos", "MNF", 2000, 800, dict(d="nfast", g="nfast", s="vss"), m=2, **cell)
    s.add("npn", "QC2", 2400, 600, dict(c="sl", b="vcas", e="a2"), "slow = total - fast", nx=1)
    s.add("nmos", "MN2", 2400, 800, dict(d="a2", g="nfast", s="vss"), m=2, **cell)
    s.add("npn", "QDS", 2800, 600, dict(c="sl", b="sl", e="sle"), nx=1)
    s.add("rppd", "RSL", 3000, 700, dict(p="sle", m="nslow"), w="1e-6", l="1e-6")
    s.add("nmos", "MNS", 2800, 800, dict(d="nslow", g="nslow", s="vss"), m=2, **cell)
    return s


class Drawn:
    """Ports and devices of a hand-drawn leaf, read from its xschem netlist, for the rule checks."""

    PINS = {"npn13G2": ("npn", "cbes"), "sg13_lv_nmos": ("nmos", "dgsb"), "sg13_lv_pmos": ("pmos", "dgsb"),
            "rppd": ("rppd", "pm"), "rsil": ("rsil", "pm")}

    def __init__(self, name):
        path = ROOT / "build/xschem" / f"{name}.spice"
        if not path.is_file():
            raise SystemExit(f"{path} is missing: run make netlists first")
        self.ports, self.devices = [], []
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == [".subckt"]:
                self.ports = [("iopin", port, None) for port in words[2:]]
            elif words and words[0].startswith("X"):
                model = next(word for word in words[1:] if word in self.PINS)
                kind, pins = self.PINS[model]
                self.devices.append((kind, words[0][1:], dict(zip(pins, words[1:]))))
        if not self.ports or not self.devices:
            raise SystemExit(f"{path} holds no subcircuit")


def rules(instance, sheet, nets):
    """Device-rule lines for a .control section, worst values in $vce_max, $vbc_max and $mos_max."""
    table = dict(zip((name for _, name, _ in sheet.ports), nets))

    def node(net):
        mapped = table.get(net, f"{instance}.{net}")
        return "0" if mapped in ("0", "vss") and net == "vss" else mapped

    def volt(net):
        return f"v({node(net)})" if node(net) != "0" else "0"

    checks = []
    for kind, _, pins in sheet.devices:
        if kind == "npn":
            c, b, e = (volt(pins[pin]) for pin in "cbe")
            checks += [("vce", f"{c} - {e}"), ("vbc", f"{b} - {c}")]
        elif kind in ("nmos", "pmos"):
            order = [pins[pin] for pin in "dgsb"]
            for a in range(4):
                for z in range(a + 1, 4):
                    if order[a] != order[z]:
                        checks.append(("mos", f"abs({volt(order[a])} - {volt(order[z])})"))
    lines = []
    for group, expression in checks:
        lines += [f"let t = {expression}", f"if t > ${group}_max", f"  set {group}_max = $&t", "end"]
    return lines


def nested(lines):
    return "\n".join("  " + line for line in lines)


def loads():
    lines = ["* frequency detector input pair on every stage"]
    for k in range(4):
        lines += [f"xfd{k}a fdc{k}a p{k}p fde{k} 0 npn13G2 nx=2", f"xfd{k}b fdc{k}b p{k}n fde{k} 0 npn13G2 nx=2",
                  f"rfd{k}a vccl fdc{k}a 150", f"rfd{k}b vccl fdc{k}b 150", f"ifd{k} fde{k} 0 1m"]
    lines += ["* clk_buf on stages 0 and 2, each loaded as clk_i: four sampler latches, two pd latches, div2",
              "xbufi p0p p0n clkip clkin nbias vccb 0 clk_buf", "xbufq p2p p2n clkqp clkqn nbias vccb 0 clk_buf"]
    lines += clock_loads("clki") + clock_loads("clkq")
    return "\n".join(lines) + "\n"


def clock_loads(name, pairs=8):
    lines = [f"cw{name}p {name}p 0 20f", f"cw{name}n {name}n 0 20f"]
    for k in range(pairs):
        lines += [f"x{name}{k}a {name}c{k}a {name}p {name}e{k} 0 npn13G2 nx=2",
                  f"x{name}{k}b {name}c{k}b {name}n {name}e{k} 0 npn13G2 nx=2",
                  f"r{name}{k}a vccl {name}c{k}a 150", f"r{name}{k}b vccl {name}c{k}b 150",
                  f"i{name}{k} {name}e{k} 0 2m"]
    return lines


def band_dac_codes(dac):
    check = nested(rules("xdac", dac, "b0 b1 b2 iband nbias vccd vdd 0".split()))
    return f"""* band_dac sink current per code, iband held where the vco's mirror puts it
.param bit0=0 bit1=0 bit2=0 vband=0.65
vcc vcc 0 dc {{vcc}}
vccd vccd 0 dc {{vcc}}
vdd vdd 0 dc {{vdd}}
xbias nbias vctl vcc vdd 0 bias
vb0 b0 0 dc {{bit0*vdd}}
vb1 b1 0 dc {{bit1*vdd}}
vb2 b2 0 dc {{bit2*vdd}}
viband vcc iband dc {{vband}}
xdac b0 b1 b2 iband nbias vccd vdd 0 band_dac
.control
set vce_max = 0
set vbc_max = -1
set mos_max = 0
set dnl_max = 0
let sink = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let v0 = c - 2*floor(c/2)
  let v1 = floor(c/2) - 2*floor(c/4)
  let v2 = floor(c/4)
  alterparam bit0 = $&v0
  alterparam bit1 = $&v1
  alterparam bit2 = $&v2
  foreach drop 0.5 0.65 0.9
    alterparam vband = $drop
    reset
    op
{check}
  end
  alterparam vband = 0.65
  reset
  op
  let ua = i(viband)*1e6
  echo i_code{{$code}}_ua = $&ua
  let const.sink[$code] = ua
  setplot const
end
setplot const
let lsb_ua = (sink[7] - sink[0])/7
let dnl = vector(7)
let k = 0
while k < 7
  let dnl[k] = (sink[k+1] - sink[k])/lsb_ua - 1
  let k = k + 1
end
let dnl_max_lsb = vecmax(abs(dnl))
echo lsb_ua = $&lsb_ua
echo dnl_max_lsb = $&dnl_max_lsb
echo vce_max_v = $vce_max
echo vbc_max_v = $vbc_max
echo mos_max_v = $mos_max
.endc
"""


def vco_gain():
    runs = [("ref", 0, 0, 0), ("vflo", -0.1, 0, 0), ("vfhi", 0.1, 0, 0), ("vplo", 0, -0.2, 0), ("vphi", 0, 0.2, 0),
            ("vilo", 0, 0, -0.2), ("vihi", 0, 0, 0.2)]
    control = ""
    for index, (name, df, dp, di) in enumerate(runs):
        control += f"""alterparam dvf = {df}
alterparam dvp = {dp}
alterparam dvi = {di}
reset
tran 0.5p 4n 0 0.25p
let d0 = v(p0p) - v(p0n)
meas tran t1 when d0=0 rise=1 td=1.5n
meas tran t17 when d0=0 rise=17 td=1.5n
let f_{name} = 16/(t17 - t1)/1e9
setplot const
let f_{name} = tran{index + 1}.f_{name}
"""
    return f"""* vco port gains at band code 3: each port stepped around vctl with the others at vctl
.param dvf=0 dvp=0 dvi=0
vcc vcc 0 dc {{vcc}}
vccv vccv 0 dc {{vcc}}
vccd vccd 0 dc {{vcc}}
vccb vccb 0 dc {{vcc}}
vccl vccl 0 dc {{vcc}}
vdd vdd 0 dc {{vdd}}
{BIAS}
vb0 b0 0 dc {{vdd}}
vb1 b1 0 dc {{vdd}}
vb2 b2 0 dc 0
vvf vf vctl dc {{dvf}}
vvp vp vctl dc {{dvp}}
vvi vi vctl dc {{dvi}}
xvco vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vccv 0 vco
xdac b0 b1 b2 iband nbias vccd vdd 0 band_dac
{loads()}
ikick 0 p0p pulse(0 1m 10p 5p 5p 20p 1)
.option reltol=1e-3
.control
{control}
let kf_ghz_per_v = (f_vfhi - f_vflo)/0.2
let kp_ghz_per_v = (f_vphi - f_vplo)/0.4
let ki_ghz_per_v = (f_vihi - f_vilo)/0.4
let kp_over_ki = kp_ghz_per_v/ki_ghz_per_v
echo f_code3_ghz = $&f_ref
echo kf_ghz_per_v = $&kf_ghz_per_v
echo kp_ghz_per_v = $&kp_ghz_per_v
echo ki_ghz_per_v = $&ki_ghz_per_v
echo kp_over_ki = $&kp_over_ki
.endc
"""



def ring_setup():
    """Supplies, bias, band code and vf sources, and the ring with its loads, shared by the ring benches."""
    return f""".param bit0=0 bit1=0 bit2=0 dvf=0
vcc vcc 0 dc {{vcc}}
vccv vccv 0 dc {{vcc}}
vccd vccd 0 dc {{vcc}}
vccb vccb 0 dc {{vcc}}
vccl vccl 0 dc {{vcc}}
vdd vdd 0 dc {{vdd}}
{BIAS}
vb0 b0 0 dc {{bit0*vdd}}
vb1 b1 0 dc {{bit1*vdd}}
vb2 b2 0 dc {{bit2*vdd}}
vvf vf vctl dc {{dvf}}
vvp vp vctl dc 0
vvi vi vctl dc 0
xvco vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vccv 0 vco
xdac b0 b1 b2 iband nbias vccd vdd 0 band_dac
{loads()}
"""

def vco_rules(ring, dac, buffer):
    check = nested(rules("xvco", ring, "vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vccv 0".split())
                   + rules("xdac", dac, "b0 b1 b2 iband nbias vccd vdd 0".split())
                   + rules("xbufi", buffer, "p0p p0n clkip clkin nbias vccb 0".split())
                   + rules("xbufq", buffer, "p2p p2n clkqp clkqn nbias vccb 0".split()))
    return f"""* vco, band_dac and clk_buf device rules at the DC operating point, band codes 0 and 7, vf at both ends
{ring_setup()}.control
set vce_max = 0
set vbc_max = -1
set mos_max = 0
set icc_max = 0
set icc_min = 100
foreach code 0 7
  let c = $code
  let v0 = c - 2*floor(c/2)
  let v1 = floor(c/2) - 2*floor(c/4)
  let v2 = floor(c/4)
  alterparam bit0 = $&v0
  alterparam bit1 = $&v1
  alterparam bit2 = $&v2
  foreach dv -0.2 0.2
  alterparam dvf = $dv
  reset
  op
{check}
  let icc = -i(vccv)*1000
  if icc > $icc_max
    set icc_max = $&icc
  end
  if icc < $icc_min
    set icc_min = $&icc
  end
  let icc_dac = -i(vccd)*1000
  let icc_buf = -i(vccb)*500
  set icc_dac = $&icc_dac
  set icc_buf = $&icc_buf
  end
end
echo vce_max_v = $vce_max
echo vbc_max_v = $vbc_max
echo mos_max_v = $mos_max
echo icc_min_ma = $icc_min
echo icc_max_ma = $icc_max
echo icc_band_code7_ma = $icc_dac
echo icc_clk_buf_ma = $icc_buf
.endc
"""


def vco_skew():
    return f"""* vco phase spacing and supply current at band code 3, ports at vctl
vcc vcc 0 dc {{vcc}}
vccv vccv 0 dc {{vcc}}
vccd vccd 0 dc {{vcc}}
vccb vccb 0 dc {{vcc}}
vccl vccl 0 dc {{vcc}}
vdd vdd 0 dc {{vdd}}
{BIAS}
vb0 b0 0 dc {{vdd}}
vb1 b1 0 dc {{vdd}}
vb2 b2 0 dc 0
vvf vf vctl dc 0
vvp vp vctl dc 0
vvi vi vctl dc 0
xvco vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vccv 0 vco
xdac b0 b1 b2 iband nbias vccd vdd 0 band_dac
{loads()}
ikick 0 p0p pulse(0 1m 10p 5p 5p 20p 1)
.option reltol=1e-3
.control
tran 0.5p 3n 0 0.25p
let d0 = v(p0p) - v(p0n)
let d1 = v(p1p) - v(p1n)
let d2 = v(p2p) - v(p2n)
let d3 = v(p3p) - v(p3n)
meas tran t0 when d0=0 rise=1 td=2n
meas tran period trig d0 val=0 rise=1 td=2n targ d0 val=0 rise=2 td=2n
meas tran t1 when d1=0 rise=1 td=$&t0
meas tran t2 when d2=0 rise=1 td=$&t0
meas tran t3 when d3=0 rise=1 td=$&t0
meas tran t4 when d0=0 fall=1 td=$&t0
meas tran t5 when d1=0 fall=1 td=$&t0
meas tran t6 when d2=0 fall=1 td=$&t0
meas tran t7 when d3=0 fall=1 td=$&t0
let step = period/8
let error = vector(7)
let error[0] = t1 - t0 - step
let error[1] = t2 - t0 - 2*step
let error[2] = t3 - t0 - 3*step
let error[3] = t4 - t0 - 4*step
let error[4] = t5 - t0 - 5*step
let error[5] = t6 - t0 - 6*step
let error[6] = t7 - t0 - 7*step
let skew_ps = vecmax(abs(error))*1e12
let freq_ghz = 1/period/1e9
meas tran ivco avg i(vccv) from=2n to=3n
meas tran ibuf avg i(vccb) from=2n to=3n
meas tran idac avg i(vccd) from=2n to=3n
meas tran swing pp d0 from=2n to=3n
meas tran bufswing pp v(clkip) from=2n to=3n
let bufswing_pp_mv = 2000*bufswing
let icc_ma = -ivco*1000
let icc_clk_buf_ma = -ibuf*500
let icc_band_ma = -idac*1000
let swing_ppd_mv = swing*1000
echo freq_ghz = $&freq_ghz
echo skew_ps = $&skew_ps
echo icc_ma = $&icc_ma
echo icc_clk_buf_ma = $&icc_clk_buf_ma
echo icc_band_ma = $&icc_band_ma
echo swing_ppd_mv = $&swing_ppd_mv
echo bufswing_pp_mv = $&bufswing_pp_mv
.endc
"""


def vco_sweep():
    steps = ""
    for dvf, tag in [("-0.2", "lo"), ("0", "mid"), ("0.2", "hi")]:
        steps += f"""  alterparam dvf = {dvf}
  reset
  tran 0.5p 3n 0 0.25p
  let d0 = v(p0p) - v(p0n)
  meas tran swing pp d0 from=1.5n to=3n
  let freq = 0
  if swing > 0.2
    meas tran t1 when d0=0 rise=1 td=1.5n
    meas tran t5 when d0=0 rise=5 td=1.5n
    let freq = 4/(t5 - t1)/1e9
  end
  echo f_code{{$code}}_{tag}_ghz = $&freq
  destroy all
"""
    return f"""* vco band sweep: frequency of every band code at vf = vctl - 0.2, vctl, vctl + 0.2
{ring_setup()}* start-up kick into one stage output
ikick 0 p0p pulse(0 1m 10p 5p 5p 20p 1)
.option reltol=1e-3
.control
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let v0 = c - 2*floor(c/2)
  let v1 = floor(c/2) - 2*floor(c/4)
  let v2 = floor(c/4)
  alterparam bit0 = $&v0
  alterparam bit1 = $&v1
  alterparam bit2 = $&v2
{steps}end
.endc
"""


if __name__ == "__main__":
    root = out_root()
    ring, dac, buffer = vco(), Drawn("band_dac"), Drawn("clk_buf")
    ring.save(root, "xschem/vco.sch")
    for name, body in [("band_dac_codes", band_dac_codes(dac)),
                       ("vco_gain", vco_gain()), ("vco_rules", vco_rules(ring, dac, buffer)),
                       ("vco_skew", vco_skew()), ("vco_sweep", vco_sweep())]:
        save(root, f"benches/blocks/{name}.sp", deck(__file__, body))
