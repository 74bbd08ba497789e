* cmos_clkdiv_tran: divide ratios and edge alignment, 2 GHz in (3.5 GHz at the fast corner)

* the fast corner is the only one with vdd above 1.2 V
.param fclk = {vdd > 1.23 ? 3.5e9 : 2e9}
.param tclk = {1/fclk}
.option reltol=1e-3

vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddl vddl 0 {vdd}
vhalf half 0 {vdd/2}
vfref fref 0 {fclk*1e-9}

* clock from a cmos driver: 50 ps edges through 1 kohm, low at t = 0 so the ic holds
vclk clks 0 pulse(0 {vdd} {tclk/4} 50p 50p {tclk/2-50p} {tclk})
rclk1 clks clk1 1k
rclk2 clks clk2 1k

* x1 starts from its own operating point, x2 from the stray johnson cycle (abcd = 0100)
x1 clk1 word1 logic1 vdd1 0 cmos_clkdiv
x2 clk2 word2 logic2 vdd2 0 cmos_clkdiv
.ic v(x2.a)=0 v(x2.a_n)=1.2 v(x2.b)=1.2 v(x2.b_n)=0 v(x2.c)=0 v(x2.c_n)=1.2 v(x2.d)=0 v(x2.d_n)=1.2

* loads: clk_word inputs of eight cmos_demux8, 20 fF of logic clock tree on each output
xlp1 lw1 word1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8
xln1 lw1 word1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
cl1 lw1 0 20f
cw1 word1 0 20f
cg1 logic1 0 20f
xlp2 lw2 word2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8
xln2 lw2 word2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
cl2 lw2 0 20f
cw2 word2 0 20f
cg2 logic2 0 20f

.control
tran 1p 48n 0 5p
let h = v(half)[0]
let tclk = 1e-9/v(fref)[0]
let fclk_ghz = v(fref)[0]
let settle = 16n

* rising crossings of both outputs of both instances and of clk
let tv = time
let n = length(tv)
let sw1 = v(word1)
let sl1 = v(logic1)
let sw2 = v(word2)
let sl2 = v(logic2)
let sc = v(clk1)
let rw1 = vector(64)*0
let rl1 = vector(64)*0
let rw2 = vector(64)*0
let rl2 = vector(64)*0
let rc = vector(256)*0
let nw1 = 0
let nl1 = 0
let nw2 = 0
let nl2 = 0
let nc = 0
let i = 1
while i lt n
  if tv[i] gt settle
    let dt = tv[i] - tv[i-1]
    if sw1[i-1] lt h and sw1[i] ge h
      let rw1[nw1] = tv[i-1] + (h - sw1[i-1])*dt/(sw1[i] - sw1[i-1])
      let nw1 = nw1 + 1
    end
    if sl1[i-1] lt h and sl1[i] ge h
      let rl1[nl1] = tv[i-1] + (h - sl1[i-1])*dt/(sl1[i] - sl1[i-1])
      let nl1 = nl1 + 1
    end
    if sw2[i-1] lt h and sw2[i] ge h
      let rw2[nw2] = tv[i-1] + (h - sw2[i-1])*dt/(sw2[i] - sw2[i-1])
      let nw2 = nw2 + 1
    end
    if sl2[i-1] lt h and sl2[i] ge h
      let rl2[nl2] = tv[i-1] + (h - sl2[i-1])*dt/(sl2[i] - sl2[i-1])
      let nl2 = nl2 + 1
    end
    if sc[i-1] lt h and sc[i] ge h
      let rc[nc] = tv[i-1] + (h - sc[i-1])*dt/(sc[i] - sc[i-1])
      let nc = nc + 1
    end
  end
  let i = i + 1
end

* periods in clk cycles, bad where off by more than a quarter cycle
let word_ratio = 0
let word_bad = 0
let k = 1
while k lt nw1
  let p = (rw1[k] - rw1[k-1])/tclk
  if abs(p - 8) gt 0.25
    let word_bad = word_bad + 1
  end
  let k = k + 1
end
if nw1 gt 1
  let word_ratio = (rw1[nw1-1] - rw1[0])/(nw1 - 1)/tclk
end
let logic_ratio = 0
let logic_bad = 0
let k = 1
while k lt nl1
  let p = (rl1[k] - rl1[k-1])/tclk
  if abs(p - 16) gt 0.25
    let logic_bad = logic_bad + 1
  end
  let k = k + 1
end
if nl1 gt 1
  let logic_ratio = (rl1[nl1-1] - rl1[0])/(nl1 - 1)/tclk
end

* every clk_logic rise must meet a clk_word rise
let skew_ps = 0
let misaligned = 0
let k = 0
while k lt nl1
  let best = 1
  let m = 0
  while m lt nw1
    let d = rl1[k] - rw1[m]
    if abs(d) lt abs(best)
      let best = d
    end
    let m = m + 1
  end
  if abs(best) gt tclk/4
    let misaligned = misaligned + 1
  end
  if abs(best*1e12) gt abs(skew_ps)
    let skew_ps = best*1e12
  end
  let k = k + 1
end

* delay from the clk rise to the clk_word rise
let delay_ps = 0
if nw1 gt 0
  let m = 0
  let last = 0
  while m lt nc
    if rc[m] lt rw1[0]
      let last = rc[m]
    end
    let m = m + 1
  end
  let delay_ps = (rw1[0] - last)*1e12
end

* the stray start
let stray_bad = 0
let k = 1
while k lt nw2
  if abs((rw2[k] - rw2[k-1])/tclk - 8) gt 0.25
    let stray_bad = stray_bad + 1
  end
  let k = k + 1
end
let k = 1
while k lt nl2
  if abs((rl2[k] - rl2[k-1])/tclk - 16) gt 0.25
    let stray_bad = stray_bad + 1
  end
  let k = k + 1
end
let k = 0
while k lt nl2
  let best = 1
  let m = 0
  while m lt nw2
    if abs(rl2[k] - rw2[m]) lt abs(best)
      let best = rl2[k] - rw2[m]
    end
    let m = m + 1
  end
  if abs(best) gt tclk/4
    let stray_bad = stray_bad + 1
  end
  let k = k + 1
end

meas tran idd_avg avg i(vdd1) from=16n to=48n
let idd_ua = -idd_avg*1e6
let word_edges = nw1
let logic_edges = nl1
let stray_word_edges = nw2
let stray_logic_edges = nl2
echo fclk_ghz = $&fclk_ghz
echo word_edges = $&word_edges
echo logic_edges = $&logic_edges
echo word_ratio = $&word_ratio
echo logic_ratio = $&logic_ratio
echo word_bad = $&word_bad
echo logic_bad = $&logic_bad
echo misaligned = $&misaligned
echo skew_ps = $&skew_ps
echo delay_ps = $&delay_ps
echo stray_word_edges = $&stray_word_edges
echo stray_logic_edges = $&stray_logic_edges
echo stray_bad = $&stray_bad
echo idd_ua = $&idd_ua
.endc
