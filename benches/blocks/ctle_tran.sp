* ctle: 16 Gb/s pattern at 250 mVppd and the static swing, through 50 ohm per side
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias nbias vctl vcc vdd 0 bias
xin padp padn vterm vcc 0 rx_input
xctle padp padn outp outn nbias vcc 0 ctle

* source referred to vterm, as the ac-coupled link is; 500 mVppd open circuit
rsrcp srcp padp 50
rsrcn srcn padn 50
vsrcp srcp vterm pwl(
+ 0.0p -0.1250 100.0p -0.1250 120.0p 0.1250 225.0p 0.1250 245.0p -0.1250 350.0p -0.1250
+ 370.0p 0.1250 412.5p 0.1250 432.5p -0.1250 475.0p -0.1250 495.0p 0.1250 725.0p 0.1250
+ 745.0p -0.1250 787.5p -0.1250 807.5p 0.1250 850.0p 0.1250 870.0p -0.1250 1100.0p -0.1250
+ 1120.0p 0.1250 1287.5p 0.1250 1307.5p -0.1250 1475.0p -0.1250 1495.0p 0.1250 1537.5p 0.1250
+ 1557.5p -0.1250 1662.5p -0.1250 1682.5p 0.1250 1725.0p 0.1250 1745.0p -0.1250 1850.0p -0.1250
+ 1870.0p 0.1250 1975.0p 0.1250 1995.0p -0.1250 2037.5p -0.1250 2057.5p 0.1250 2162.5p 0.1250
+ 2182.5p -0.1250 2225.0p -0.1250 2245.0p 0.1250 2287.5p 0.1250 2307.5p -0.1250 2350.0p -0.1250
+ 2370.0p 0.1250 2475.0p 0.1250 2495.0p -0.1250 2537.5p -0.1250 2557.5p 0.1250 2787.5p 0.1250
+ 2807.5p -0.1250 2850.0p -0.1250 2870.0p 0.1250 2975.0p 0.1250 2995.0p -0.1250 3200.0p -0.1250)
vsrcn srcn vterm pwl(
+ 0.0p 0.1250 100.0p 0.1250 120.0p -0.1250 225.0p -0.1250 245.0p 0.1250 350.0p 0.1250
+ 370.0p -0.1250 412.5p -0.1250 432.5p 0.1250 475.0p 0.1250 495.0p -0.1250 725.0p -0.1250
+ 745.0p 0.1250 787.5p 0.1250 807.5p -0.1250 850.0p -0.1250 870.0p 0.1250 1100.0p 0.1250
+ 1120.0p -0.1250 1287.5p -0.1250 1307.5p 0.1250 1475.0p 0.1250 1495.0p -0.1250 1537.5p -0.1250
+ 1557.5p 0.1250 1662.5p 0.1250 1682.5p -0.1250 1725.0p -0.1250 1745.0p 0.1250 1850.0p 0.1250
+ 1870.0p -0.1250 1975.0p -0.1250 1995.0p 0.1250 2037.5p 0.1250 2057.5p -0.1250 2162.5p -0.1250
+ 2182.5p 0.1250 2225.0p 0.1250 2245.0p -0.1250 2287.5p -0.1250 2307.5p 0.1250 2350.0p 0.1250
+ 2370.0p -0.1250 2475.0p -0.1250 2495.0p 0.1250 2537.5p 0.1250 2557.5p -0.1250 2787.5p -0.1250
+ 2807.5p 0.1250 2850.0p 0.1250 2870.0p -0.1250 2975.0p -0.1250 2995.0p 0.1250 3200.0p 0.1250)

* data-bus loads: four samplers, fd and monitor latch as npn pairs on a clock transistor
vlck lck 0 {vcc-1.0}
xlda1 lcp1 outp lse1 0 npn13G2 Nx=2
xldb1 lcn1 outn lse1 0 npn13G2 Nx=2
xldc1 lse1 lck lst1 0 npn13G2 Nx=2
xldt1 lst1 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda1 vcc lcp1 100
rldb1 vcc lcn1 100
cwa1 outp 0 10f
cwb1 outn 0 10f
xlda2 lcp2 outp lse2 0 npn13G2 Nx=2
xldb2 lcn2 outn lse2 0 npn13G2 Nx=2
xldc2 lse2 lck lst2 0 npn13G2 Nx=2
xldt2 lst2 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda2 vcc lcp2 100
rldb2 vcc lcn2 100
cwa2 outp 0 10f
cwb2 outn 0 10f
xlda3 lcp3 outp lse3 0 npn13G2 Nx=2
xldb3 lcn3 outn lse3 0 npn13G2 Nx=2
xldc3 lse3 lck lst3 0 npn13G2 Nx=2
xldt3 lst3 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda3 vcc lcp3 100
rldb3 vcc lcn3 100
cwa3 outp 0 10f
cwb3 outn 0 10f
xlda4 lcp4 outp lse4 0 npn13G2 Nx=2
xldb4 lcn4 outn lse4 0 npn13G2 Nx=2
xldc4 lse4 lck lst4 0 npn13G2 Nx=2
xldt4 lst4 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda4 vcc lcp4 100
rldb4 vcc lcn4 100
cwa4 outp 0 10f
cwb4 outn 0 10f
xlda5 lcp5 outp lse5 0 npn13G2 Nx=2
xldb5 lcn5 outn lse5 0 npn13G2 Nx=2
xldc5 lse5 lck lst5 0 npn13G2 Nx=2
xldt5 lst5 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda5 vcc lcp5 100
rldb5 vcc lcn5 100
cwa5 outp 0 10f
cwb5 outn 0 10f
xlda6 lcp6 outp lse6 0 npn13G2 Nx=2
xldb6 lcn6 outn lse6 0 npn13G2 Nx=2
xldc6 lse6 lck lst6 0 npn13G2 Nx=2
xldt6 lst6 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda6 vcc lcp6 100
rldb6 vcc lcn6 100
cwa6 outp 0 10f
cwb6 outn 0 10f

* static swing: 0.4 V a side open circuit behind 50 ohm, so 800 mVppd across the 100 ohm
* termination, held for 16 bits each way
xinb bpadp bpadn bvterm vcc 0 rx_input
xctleb bpadp bpadn boutp boutn nbias vcc 0 ctle
rsrcpb bsrcp bpadp 50
rsrcnb bsrcn bpadn 50
vsrcpb bsrcp bvterm pwl(
+ 0.0p -0.4000 1037.5p -0.4000 1057.5p 0.4000 2100.0p 0.4000 2120.0p -0.4000 2162.5p -0.4000
+ 2182.5p 0.4000 2225.0p 0.4000 2245.0p -0.4000 2287.5p -0.4000 2307.5p 0.4000 2350.0p 0.4000
+ 2370.0p -0.4000 2412.5p -0.4000 2432.5p 0.4000 2475.0p 0.4000 2495.0p -0.4000 3200.0p -0.4000)
vsrcnb bsrcn bvterm pwl(
+ 0.0p 0.4000 1037.5p 0.4000 1057.5p -0.4000 2100.0p -0.4000 2120.0p 0.4000 2162.5p 0.4000
+ 2182.5p -0.4000 2225.0p -0.4000 2245.0p 0.4000 2287.5p 0.4000 2307.5p -0.4000 2350.0p -0.4000
+ 2370.0p 0.4000 2412.5p 0.4000 2432.5p -0.4000 2475.0p -0.4000 2495.0p 0.4000 3200.0p 0.4000)
xlda1b blcp1 boutp blse1 0 npn13G2 Nx=2
xldb1b blcn1 boutn blse1 0 npn13G2 Nx=2
xldc1b blse1 lck blst1 0 npn13G2 Nx=2
xldt1b blst1 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda1b vcc blcp1 100
rldb1b vcc blcn1 100
cwa1b boutp 0 10f
cwb1b boutn 0 10f
xlda2b blcp2 boutp blse2 0 npn13G2 Nx=2
xldb2b blcn2 boutn blse2 0 npn13G2 Nx=2
xldc2b blse2 lck blst2 0 npn13G2 Nx=2
xldt2b blst2 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda2b vcc blcp2 100
rldb2b vcc blcn2 100
cwa2b boutp 0 10f
cwb2b boutn 0 10f
xlda3b blcp3 boutp blse3 0 npn13G2 Nx=2
xldb3b blcn3 boutn blse3 0 npn13G2 Nx=2
xldc3b blse3 lck blst3 0 npn13G2 Nx=2
xldt3b blst3 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda3b vcc blcp3 100
rldb3b vcc blcn3 100
cwa3b boutp 0 10f
cwb3b boutn 0 10f
xlda4b blcp4 boutp blse4 0 npn13G2 Nx=2
xldb4b blcn4 boutn blse4 0 npn13G2 Nx=2
xldc4b blse4 lck blst4 0 npn13G2 Nx=2
xldt4b blst4 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda4b vcc blcp4 100
rldb4b vcc blcn4 100
cwa4b boutp 0 10f
cwb4b boutn 0 10f
xlda5b blcp5 boutp blse5 0 npn13G2 Nx=2
xldb5b blcn5 boutn blse5 0 npn13G2 Nx=2
xldc5b blse5 lck blst5 0 npn13G2 Nx=2
xldt5b blst5 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda5b vcc blcp5 100
rldb5b vcc blcn5 100
cwa5b boutp 0 10f
cwb5b boutn 0 10f
xlda6b blcp6 boutp blse6 0 npn13G2 Nx=2
xldb6b blcn6 boutn blse6 0 npn13G2 Nx=2
xldc6b blse6 lck blst6 0 npn13G2 Nx=2
xldt6b blst6 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda6b vcc blcp6 100
rldb6b vcc blcn6 100
cwa6b boutp 0 10f
cwb6b boutn 0 10f

.option reltol=1e-3
.control
tran 0.5p 3.2n
linearize v(outp) v(outn) v(padp) v(padn) v(xctle.emp) v(xctle.emn) v(xctle.tailp) v(xctle.tailn) v(xctle.vcas) v(boutp) v(boutn) v(bpadp) v(bpadn) v(xctleb.emp) v(xctleb.emn) v(xctleb.tailp) v(xctleb.tailn) v(xctleb.vcas) v(nbias) v(vcc)
let vd = v(outp) - v(outn)
let vin = v(padp) - v(padn)
let step = 0.5e-12
let first = 500e-12 / step
let last = 3100e-12 / step
let window = vd[first,last]
let out_swing_mvpp = 1e3 * (vecmax(window) - vecmin(window))
let inwin = vin[first,last]
let in_swing_mvpp = 1e3 * (vecmax(inwin) - vecmin(inwin))

* inner eye at the best of 25 phases, bits 7 to 46
let ui = 62.5e-12
let eye_height_mv = -1
let best_phase_ps = 0
let phase = 0
while phase < 25
  let high = 10
  let low = 10
  let bit = 7
  while bit < 47
    let index = floor((100e-12 + (bit + phase / 25) * ui) / step)
    let sample = vd[index]
    if sample > 0
      if sample < high
        let high = sample
      end
    else
      if -sample < low
        let low = -sample
      end
    end
    let bit = bit + 1
  end
  let opening = 1e3 * (high + low)
  if opening > eye_height_mv
    let eye_height_mv = opening
    let best_phase_ps = 1e12 * phase * ui / 25
  end
  let phase = phase + 1
end

* device rules over the pattern run: input pair, tail cascodes and tail drains
let vce_in = (v(outn) - v(xctle.emp)) + (v(outp) - v(xctle.emn)) + abs((v(outn) - v(xctle.emp)) - (v(outp) - v(xctle.emn)))
let vce_cas = (v(xctle.emp) - v(xctle.tailp)) + (v(xctle.emn) - v(xctle.tailn)) + abs((v(xctle.emp) - v(xctle.tailp)) - (v(xctle.emn) - v(xctle.tailn)))
let vce_all = (vce_in + vce_cas + abs(vce_in - vce_cas)) / 4
let vbc_in = (v(padp) - v(outn)) + (v(padn) - v(outp)) + abs((v(padp) - v(outn)) - (v(padn) - v(outp)))
let vbc_cas = (v(xctle.vcas) - v(xctle.emp)) + (v(xctle.vcas) - v(xctle.emn)) + abs(v(xctle.emp) - v(xctle.emn))
let vbc_all = (vbc_in + vbc_cas + abs(vbc_in - vbc_cas)) / 4
let tail_hi = (v(xctle.tailp) + v(xctle.tailn) + abs(v(xctle.tailp) - v(xctle.tailn))) / 2
let vce_max_v = vecmax(vce_all)
let vbc_max_v = vecmax(vbc_all)
let tail_vd_max_v = vecmax(tail_hi)
print in_swing_mvpp out_swing_mvpp eye_height_mv best_phase_ps vce_max_v vbc_max_v tail_vd_max_v

* static swing: the same rules, at the operating point (first sample) and over the run
let static_in = v(bpadp) - v(bpadn)
let static_in_mvppd = 1e3 * (vecmax(static_in) - vecmin(static_in))
let bvce_in = (v(boutn) - v(xctleb.emp)) + (v(boutp) - v(xctleb.emn)) + abs((v(boutn) - v(xctleb.emp)) - (v(boutp) - v(xctleb.emn)))
let bvce_cas = (v(xctleb.emp) - v(xctleb.tailp)) + (v(xctleb.emn) - v(xctleb.tailn)) + abs((v(xctleb.emp) - v(xctleb.tailp)) - (v(xctleb.emn) - v(xctleb.tailn)))
let bvce_all = (bvce_in + bvce_cas + abs(bvce_in - bvce_cas)) / 4
let bvbc_in = (v(bpadp) - v(boutn)) + (v(bpadn) - v(boutp)) + abs((v(bpadp) - v(boutn)) - (v(bpadn) - v(boutp)))
let bvbc_cas = (v(xctleb.vcas) - v(xctleb.emp)) + (v(xctleb.vcas) - v(xctleb.emn)) + abs(v(xctleb.emp) - v(xctleb.emn))
let bvbc_all = (bvbc_in + bvbc_cas + abs(bvbc_in - bvbc_cas)) / 4
* tail mos: drain, gate and drain-gate against source and bulk at vss
let btail_hi = (v(xctleb.tailp) + v(xctleb.tailn) + abs(v(xctleb.tailp) - v(xctleb.tailn))) / 2
let btail_lo = (v(xctleb.tailp) + v(xctleb.tailn) - abs(v(xctleb.tailp) - v(xctleb.tailn))) / 2
let bdg = (abs(v(xctleb.tailp) - v(nbias)) + abs(v(xctleb.tailn) - v(nbias)) + abs(abs(v(xctleb.tailp) - v(nbias)) - abs(v(xctleb.tailn) - v(nbias)))) / 2
let bmos_a = (btail_hi + v(nbias) + abs(btail_hi - v(nbias))) / 2
let bmos_all = (bmos_a + bdg + abs(bmos_a - bdg)) / 2
let static_vce_op_v = bvce_all[0]
let static_vbc_op_v = bvbc_all[0]
let static_mos_op_v = bmos_all[0]
let static_vce_max_v = vecmax(bvce_all)
let static_vbc_max_v = vecmax(bvbc_all)
let static_mos_max_v = vecmax(bmos_all)
let static_tail_vd_min_v = vecmin(btail_lo)
print static_in_mvppd static_vce_op_v static_vbc_op_v static_mos_op_v static_vce_max_v static_vbc_max_v static_mos_max_v static_tail_vd_min_v
.endc
