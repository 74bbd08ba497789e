from sheet import Sheet, deck, out_root, save


class CmosSheet(Sheet):
    """sg13_lv gates only: devices are numbered M1, M2, ... in placement order."""

    def __init__(self):
        super().__init__(__file__, ports_at=(-400, -600), first_port=0)

    def mos(self, kind, x, y, d, g, s, w, l="0.13u"):
        if kind == "n":
            self.device("nmos", f"M{len(self.devices) + 1}", x, y, dict(d=d, g=g, s=s, b="vss"), w=w, l=l)
        else:
            self.device("pmos", f"M{len(self.devices) + 1}", x, y, dict(s=s, g=g, d=d, b="vdd"), w=w, l=l)


class Cells:
    """Flat gates placed one block a grid cell, rows 500 apart."""

    def __init__(self, sheet):
        self.s = sheet
        self.x = 0
        self.y = 0

    def place(self, columns):
        x, y = self.x, self.y
        self.x += 140 * columns + 100
        if self.x > 3000:
            self.x = 0
            self.y += 500
        return x, y

    def inv(self, a, y, wn="0.3u", wp="0.6u", note=None):
        x0, y0 = self.place(1)
        self.s.mos("p", x0, y0, y, a, "vdd", wp)
        self.s.mos("n", x0, y0 + 100, y, a, "vss", wn)
        if note:
            self.s.text(note, x0 - 20, y0 - 80)

    def tspc(self, d, ck, qb, q=None, tag="", note=None, wq=("0.3u", "0.6u"), w3=("1u", "0.6u"), leak=False):
        x0, y0 = self.place(3)
        i = tag
        # stage 1: clocked inverter, open while ck is low
        self.s.mos("p", x0, y0, f"{i}x", ck, f"{i}a", "1u")
        self.s.mos("p", x0, y0 - 100, f"{i}a", d, "vdd", "1u")
        self.s.mos("n", x0, y0 + 100, f"{i}x", d, "vss", "0.3u")
        # stage 2: precharged while ck is low
        self.s.mos("p", x0 + 140, y0 - 100, f"{i}y", ck, "vdd", "0.6u")
        self.s.mos("n", x0 + 140, y0, f"{i}y", f"{i}x", f"{i}b", "0.8u")
        self.s.mos("n", x0 + 140, y0 + 100, f"{i}b", ck, "vss", "0.8u")
        if leak:
            # with the clock stopped low both stage 2 nmos are off, and the node between them leaked below
            # ground, putting 1.35 V across the upper one at ff; a few uA hold it at vss
            self.s.mos("n", x0 + 140, y0 + 200, f"{i}b", "vdd", "vss", "0.15u", l="2u")
        # stage 3: evaluates while ck is high
        self.s.mos("p", x0 + 280, y0 - 100, qb, f"{i}y", "vdd", w3[0])
        self.s.mos("n", x0 + 280, y0, qb, ck, f"{i}c", w3[1])
        self.s.mos("n", x0 + 280, y0 + 100, f"{i}c", f"{i}y", "vss", w3[1])
        if note:
            self.s.text(note, x0 - 20, y0 - 180)
        if q:
            self.inv(qb, q, wq[0], wq[1])

    def oai21(self, a, b, c, y, note=None):
        """y = not(a (b + c))"""
        x0, y0 = self.place(2)
        if note:
            self.s.text(note, x0 - 20, y0 - 180)
        self.s.mos("p", x0, y0, y, a, "vdd", "0.6u")
        self.s.mos("p", x0 + 140, y0 - 100, f"{y}_m", b, "vdd", "1u")
        self.s.mos("p", x0 + 140, y0, y, c, f"{y}_m", "1u")
        self.s.mos("n", x0, y0 + 100, y, b, f"{y}_n", "0.5u")
        self.s.mos("n", x0 + 140, y0 + 100, y, c, f"{y}_n", "0.5u")
        self.s.mos("n", x0 + 140, y0 + 200, f"{y}_n", a, "vss", "0.5u")

    def nor2(self, a, b, y):
        x0, y0 = self.place(2)
        self.s.mos("p", x0, y0 - 100, f"{y}_m", a, "vdd", "1u")
        self.s.mos("p", x0, y0, y, b, f"{y}_m", "1u")
        self.s.mos("n", x0, y0 + 100, y, a, "vss", "0.3u")
        self.s.mos("n", x0 + 140, y0 + 100, y, b, "vss", "0.3u")

    def tgate(self, a, y, on, off, wn="0.4u", wp="0.8u", note=None):
        x0, y0 = self.place(1)
        if note:
            self.s.text(note, x0 - 20, y0 - 80)
        self.s.mos("n", x0, y0, y, on, a, wn)
        self.s.mos("p", x0, y0 + 100, y, off, a, wp)


def cmos_clkdiv():
    s = CmosSheet()
    for kind, net in [("ipin", "clk"), ("opin", "clk_word"), ("opin", "clk_logic"), ("iopin", "vdd"), ("iopin", "vss")]:
        s.port(kind, net)
    c = Cells(s)
    c.inv("clk", "clk_n", "0.5u", "1u", note="clock buffer")
    c.inv("clk_n", "ck", "1.5u", "3u")
    # johnson ring a b c d, b corrected: b = a (c + not d)
    c.tspc("an", "ck", "a_n", "a", tag="fa_", w3=("1u", "0.8u"), leak=True,
           note="johnson counter, divide by 8. stage 3 at 0.8u puts the word edge mid-bit in cmos_demux8")
    c.oai21("a", "c", "d_n", "bd_n", note="b = a (c + not d) breaks the stray cycle")
    c.inv("bd_n", "bd")
    c.tspc("bd", "ck", "b_n", "b", tag="fb_", leak=True)
    c.tspc("b", "ck", "c_n", "c", tag="fc_", leak=True)
    c.tspc("c", "ck", "d_n", "d", tag="fd_", leak=True)
    c.inv("d", "an")
    # f toggles where the ring sits at 0000, so it rises with a
    c.nor2("a", "d", "hold_n")
    c.inv("hold_n", "hold")
    c.inv("f", "f_b", note="f_b rather than f_n, so the toggle loop outlasts the stage 2 discharge")
    c.tgate("f", "fd", "hold", "hold_n", note="f holds unless abcd = 0000")
    c.tgate("f_b", "fd", "hold_n", "hold")
    c.tspc("fd", "ck", "f_n", "f", tag="ff_", note="toggle, divide by 16", w3=("1u", "0.8u"), leak=True)
    # outputs
    c.inv("a_n", "clk_word", "1.4u", "2.8u", note="drivers scaled to their loads")
    c.inv("f_n", "clk_logic", "1u", "2u")
    return s


def cmos_demux8():
    s = CmosSheet()
    for kind, net in ([("ipin", "din"), ("ipin", "clk"), ("ipin", "clk_word")] + [("opin", f"q{k}") for k in range(8)]
                      + [("iopin", "vdd"), ("iopin", "vss")]):
        s.port(kind, net)
    c = Cells(s)
    c.inv("clk", "ck_n", "0.5u", "1u", note="clock buffers, small inputs for the shared clk")
    c.inv("ck_n", "ck", "1u", "2u")
    c.inv("clk_word", "cw_n", "0.3u", "0.6u")
    c.inv("cw_n", "cw", "0.8u", "1.6u")
    previous = "din"
    for k in range(1, 9):
        c.tspc(previous, "ck", f"s{k}_n", f"s{k}", tag=f"sr{k}_", w3=("1u", "0.4u"), leak=True,
               note="shift register. stage 3 nmos at 0.4u narrows the spread of its rise and fall" if k == 1 else None)
        previous = f"s{k}"
    for k in range(8):
        c.tspc(f"s{8 - k}", "cw", f"q{k}_n", f"q{k}", tag=f"wr{k}_", wq=("0.5u", "1u"), leak=True,
               note="word register, q0 earliest" if k == 0 else None)
    return s


def prbs7():
    # one period after the all-ones seed, equal to waira.prbs.prbs7(134)[7:]
    state = 0x7F
    bits = []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl(sequence, rate, count):
    """Data that changes on the clk falling edge (clk rises at a quarter bit), 50 ps edges, 8 points a line."""
    bit = 1 / rate
    first = bit / 4 + 25e-12 + bit / 2
    points = [(0.0, sequence[0])]
    for n in range(1, count):
        if sequence[n % 127] != sequence[(n - 1) % 127]:
            t = first + (n - 1) * bit
            points += [(t - 25e-12, sequence[(n - 1) % 127]), (t + 25e-12, sequence[n % 127])]
    words = [f"{t * 1e12:.1f}p {v}" for t, v in points]
    return "\n".join("+ " + " ".join(words[k:k + 8]) for k in range(0, len(words), 8))


def cmos_demux8_tran():
    sequence = prbs7()
    return (TEMPLATE.replace("@PWL2@", pwl(sequence, 2e9, 120)).replace("@PWL35@", pwl(sequence, 3.5e9, 200))
            .replace("@PRBS@", " ".join(str(b) for b in sequence)))


TEMPLATE = """* cmos_demux8_tran: 1:8 with its cmos_clkdiv on PRBS7, 2 Gb/s (3.5 Gb/s at the fast corner)

* the fast corner is the only one with vdd above 1.2 V
.param fast = {vdd > 1.23 ? 1 : 0}
.param fclk = {fast > 0.5 ? 3.5e9 : 2e9}
.param tclk = {1/fclk}
* the dynamic nodes float in the operating point, which fails at slow_cold without a shunt
.option reltol=1e-3 rshunt=1e12

vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
vhalf half 0 {vdd/2}
vfref fref 0 {fclk*1e-9}

* clock and data from cmos drivers: 50 ps edges through 1 kohm, data changes on the clk falling edge
vclk clks 0 pulse(0 {vdd} {tclk/4} 50p 50p {tclk/2-50p} {tclk})
rclk clks clk 1k
vp2 p2 0 pwl(
@PWL2@
+ )
vp35 p35 0 pwl(
@PWL35@
+ )
e2 d2 0 p2 0 {vdd*(1-fast)}
e35 dins d2 p35 0 {vdd*fast}
rdin dins din 1k

x1 din clk word q0 q1 q2 q3 q4 q5 q6 q7 vddd 0 cmos_demux8
xdiv clk word logic vddc 0 cmos_clkdiv

* the seven other lanes load clk and clk_word with their input inverters
xckp ckl clk vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=7
xckn ckl clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=7
xcwp cwl word vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=7
xcwn cwl word 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=7
cckl ckl 0 21f
ccwl cwl 0 17f
cword word 0 20f
clogic logic 0 20f
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f

.control
tran 1p 56n 0 10p
rusage trantime
let h = v(half)[0]
let tclk = 1e-9/v(fref)[0]
let tv = time
let n = length(tv)
let tend = tv[n-1]
compose prbs values @PRBS@ @PRBS@ @PRBS@

* words read five clk cycles after each clk_word rise
meas tran word_rise when v(word)=$&h rise=1 td=14n
let nwords = 0
let got = vector(256)*0
let t_read = word_rise + 5*tclk
while t_read lt tend and nwords lt 24
  let base = 8*nwords
  let k = 0
  while k lt 8
    meas tran level find v(q$&k) at=$&t_read
    let got[base+k] = level gt h
    let k = k + 1
  end
  let nwords = nwords + 1
  let t_read = t_read + 8*tclk
end

* distance from each register clock edge to the shift register's changes,
* looked for within a clk cycle either side
let setup_ps = 1e6
let hold_ps = 1e6
let t_word = word_rise
while t_word + 2*tclk lt tend
  meas tran edge when v(x1.cw)=$&h rise=1 td=$&t_word
  let lo = mean(tv lt edge - tclk)*n
  let hi = mean(tv lt edge + tclk)*n
  let tw = tv[lo,hi]
  let m = length(tw)
  let j = 1
  while j le 8
    let s = v(x1.s$&j)[lo,hi]
    let i = 1
    while i lt m
      if (s[i-1] - h)*(s[i] - h) lt 0
        let d = (tw[i] - edge)*1e12
        if d lt 0 and -d lt setup_ps
          let setup_ps = -d
        end
        if d ge 0 and d lt hold_ps
          let hold_ps = d
        end
      end
      let i = i + 1
    end
    let j = j + 1
  end
  let t_word = t_word + 8*tclk
end

* align the words to the sequence at the offset with the fewest errors
let bits = 8*nwords
let errors = bits
let offset = -1
let o = 0
while o lt 127
  let e = 0
  let k = 0
  while k lt bits
    if got[k] ne prbs[o+k]
      let e = e + 1
    end
    let k = k + 1
  end
  if e lt errors
    let errors = e
    let offset = o
  end
  let o = o + 1
end

meas tran idd_avg avg i(vddd) from=14n to=56n
meas tran iddc_avg avg i(vddc) from=14n to=56n
let idd_ua = -idd_avg*1e6
let idd_clkdiv_ua = -iddc_avg*1e6
let fclk_ghz = v(fref)[0]
let setup_ui = setup_ps*1e-12/tclk
let hold_ui = hold_ps*1e-12/tclk
echo fclk_ghz = $&fclk_ghz
echo words = $&nwords
echo bits_compared = $&bits
echo errors = $&errors
echo offset = $&offset
echo setup_ps = $&setup_ps
echo hold_ps = $&hold_ps
echo setup_ui = $&setup_ui
echo hold_ui = $&hold_ui
echo idd_ua = $&idd_ua
echo idd_clkdiv_ua = $&idd_clkdiv_ua
.endc
"""


if __name__ == "__main__":
    root = out_root()
    cmos_clkdiv().save(root, "xschem/cmos_clkdiv.sch")
    cmos_demux8().save(root, "xschem/cmos_demux8.sch")
    save(root, "benches/blocks/cmos_demux8_tran.sp", deck(__file__, cmos_demux8_tran()))
