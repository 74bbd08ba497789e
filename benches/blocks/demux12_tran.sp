* demux12 at 8 Gb/s, 4 GHz clock, loaded by two demux12 at 2 GHz

.param tbit=125p
.param tph=60p
.param swing=0.28

* bias: 0.3 V over an rppd, so tails track the load sheet resistance
vref rref 0 dc 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 dc 0
fbias 0 nbias vsense 1
xmbias nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

vcc vcc 0 {vcc}
vcc1 vcc1 0 {vcc}

* 8 Gb/s data at collector level, bit n starts at 100p + n*tbit
vdp dsp 0 pwl(0p {vcc} 340p {vcc} 360p {vcc-swing} 840p {vcc-swing} 860p {vcc} 965p {vcc} 985p {vcc-swing} 1090p {vcc-swing} 1110p {vcc} 1215p {vcc} 1235p {vcc-swing} 1590p {vcc-swing} 1610p {vcc} 2090p {vcc} 2110p {vcc-swing} 2340p {vcc-swing} 2360p {vcc} 2465p {vcc} 2485p {vcc-swing} 2840p {vcc-swing} 2860p {vcc} 2965p {vcc} 2985p {vcc-swing} 3090p {vcc-swing} 3110p {vcc} 3340p {vcc} 3360p {vcc-swing})
vdn dsn 0 pwl(0p {vcc-swing} 340p {vcc-swing} 360p {vcc} 840p {vcc} 860p {vcc-swing} 965p {vcc-swing} 985p {vcc} 1090p {vcc} 1110p {vcc-swing} 1215p {vcc-swing} 1235p {vcc} 1590p {vcc} 1610p {vcc-swing} 2090p {vcc-swing} 2110p {vcc} 2340p {vcc} 2360p {vcc-swing} 2465p {vcc-swing} 2485p {vcc} 2840p {vcc} 2860p {vcc-swing} 2965p {vcc-swing} 2985p {vcc} 3090p {vcc} 3110p {vcc-swing} 3340p {vcc-swing} 3360p {vcc})
rdp dsp dp 500
rdn dsn dn 500

* clocks at follower level: 4 GHz rising tph after a bit starts, 2 GHz rising 25p after 4 GHz falling
vc4p c4bp 0 pulse({vcc-swing} {vcc} {90p+tph} 20p 20p {tbit-20p} {2*tbit})
vc4n c4bn 0 pulse({vcc} {vcc-swing} {90p+tph} 20p 20p {tbit-20p} {2*tbit})
rc4p c4bp c4b1 100
rc4n c4bn c4b2 100
xqc4p vcc c4b1 c4p 0 npn13G2 Nx=1
xqc4n vcc c4b2 c4n 0 npn13G2 Nx=1
ic4p c4p 0 dc 1m
ic4n c4n 0 dc 1m
vc2p c2bp 0 pulse({vcc-swing} {vcc} {90p+tph+tbit+25p} 20p 20p {2*tbit-20p} {4*tbit})
vc2n c2bn 0 pulse({vcc} {vcc-swing} {90p+tph+tbit+25p} 20p 20p {2*tbit-20p} {4*tbit})
rc2p c2bp c2b1 100
rc2n c2bn c2b2 100
xqc2p vcc c2b1 c2p 0 npn13G2 Nx=1
xqc2n vcc c2b2 c2n 0 npn13G2 Nx=1
ic2p c2p 0 dc 1m
ic2n c2n 0 dc 1m

x1 dp dn c4p c4n q0p q0n q1p q1n nbias vcc1 0 demux12
x2 q0p q0n c2p c2n r0p r0n r2p r2n nbias vcc 0 demux12
x3 q1p q1n c2p c2n r1p r1n r3p r3n nbias vcc 0 demux12

* wire and converter input estimate on the 2 GHz outputs
cr0p r0p 0 15f
cr0n r0n 0 15f
cr1p r1p 0 15f
cr1n r1n 0 15f
cr2p r2p 0 15f
cr2n r2n 0 15f
cr3p r3p 0 15f
cr3n r3n 0 15f

.option reltol=1e-3

.control
compose bits values 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0
compose phases values 2p 6p 10p 14p 18p 22p 62p 106p 110p 114p 118p 122p
let window_min_ps = 1000
let window_max_ps = -1000
let n = 0
while n < length(phases)
  let ph = phases[n]
  alterparam tph = $&ph
  reset
  tran 0.5p 3.4n 0 2p
  let dq0 = v(q0p)-v(q0n)
  let dq1 = v(q1p)-v(q1n)
  let dr0 = v(r0p)-v(r0n)
  let dr1 = v(r1p)-v(r1n)
  let dr2 = v(r2p)-v(r2n)
  let dr3 = v(r3p)-v(r3n)
  let errors = 0
  let errors_2g = 0
  let checked = 0
  let checked_2g = 0

* 4 GHz stage: after rising edge k, q0 holds bit 2k and q1 bit 2k-1
  let k = 1
  while k <= 12
    let ts = 100p + ph + 250p*k + 170p
    meas tran s0 find dq0 at=$&ts
    meas tran s1 find dq1 at=$&ts
    let i0 = 2*k
    let i1 = 2*k - 1
    let w0 = bits[$&i0]
    let w1 = bits[$&i1]
    if (s0 gt 0) ne (w0 gt 0.5)
      let errors = errors + 1
    end
    if (s1 gt 0) ne (w1 gt 0.5)
      let errors = errors + 1
    end
    let checked = checked + 2
    let k = k + 1
  end

* 2 GHz stage: after its rising edge j, r0 r2 r1 r3 hold bits 4j 4j-2 4j-1 4j-3
  let j = 1
  while j <= 5
    let ts = 100p + ph + 125p + 25p + 500p*j + 300p
    meas tran s0 find dr0 at=$&ts
    meas tran s1 find dr1 at=$&ts
    meas tran s2 find dr2 at=$&ts
    meas tran s3 find dr3 at=$&ts
    let i0 = 4*j
    let i1 = 4*j - 1
    let i2 = 4*j - 2
    let i3 = 4*j - 3
    let w0 = bits[$&i0]
    let w1 = bits[$&i1]
    let w2 = bits[$&i2]
    let w3 = bits[$&i3]
    let errors_2g = errors_2g + ((s0 gt 0) ne (w0 gt 0.5)) + ((s1 gt 0) ne (w1 gt 0.5))
    let errors_2g = errors_2g + ((s2 gt 0) ne (w2 gt 0.5)) + ((s3 gt 0) ne (w3 gt 0.5))
    let checked_2g = checked_2g + 4
    let j = j + 1
  end

  let phase_ps = ph*1e12
  print phase_ps errors errors_2g checked checked_2g
  if errors = 0
    if phase_ps lt window_min_ps
      let window_min_ps = phase_ps
    end
    if phase_ps gt window_max_ps
      let window_max_ps = phase_ps
    end
  end
  let n = n + 1
end
print window_min_ps window_max_ps

* nominal phase: pin delays, current and device rules
alterparam tph = 60p
reset
tran 0.5p 3.4n 0 2p
let dd = v(dp)-v(dn)
let dc4 = v(c4p)-v(c4n)
meas tran tdata when dd=0 cross=1
meas tran tclock when dc4=0 rise=2
let data_pin_delay_ps = (tdata - 350p)*1e12
let clock_pin_delay_ps = (tclock - 410p)*1e12
let window_pin_min_ps = window_min_ps + clock_pin_delay_ps - data_pin_delay_ps
let window_pin_max_ps = window_max_ps + clock_pin_delay_ps - data_pin_delay_ps
print data_pin_delay_ps clock_pin_delay_ps window_pin_min_ps window_pin_max_ps
let i_demux12_ma = -1000*mean(i(vcc1))
print i_demux12_ma
let vce_max_v = -10
let vce_peak_v = -10
let t = v(q0n)-v(x1.xb.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(q0n)-v(x1.xb.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(q0p)-v(x1.xb.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(q0p)-v(x1.xb.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(q1n)-v(x1.xe.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(q1n)-v(x1.xe.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(q1p)-v(x1.xe.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(q1p)-v(x1.xe.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xa.ed)-v(x1.a_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xa.ex)-v(x1.a_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.an)-v(x1.xa.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.an)-v(x1.xa.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.ap)-v(x1.xa.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.ap)-v(x1.xa.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xb.ed)-v(x1.b_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xb.ex)-v(x1.b_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xc.ed)-v(x1.c_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xc.ex)-v(x1.c_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.cn)-v(x1.xc.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.cn)-v(x1.xc.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.cp)-v(x1.xc.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.cp)-v(x1.xc.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xd.ed)-v(x1.d_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xd.ex)-v(x1.d_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.dn2)-v(x1.xd.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.dn2)-v(x1.xd.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.dp2)-v(x1.xd.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.dp2)-v(x1.xd.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xe.ed)-v(x1.e_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xe.ex)-v(x1.e_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let vbc_max_v = -10
let vbc_peak_v = -10
let t = v(c4n)-v(x1.xa.ed)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4n)-v(x1.xb.ex)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4n)-v(x1.xc.ex)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4n)-v(x1.xd.ed)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4n)-v(x1.xe.ex)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4p)-v(x1.xa.ex)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4p)-v(x1.xb.ed)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4p)-v(x1.xc.ed)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4p)-v(x1.xd.ex)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4p)-v(x1.xe.ed)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(dn)-v(x1.ap)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(dn)-v(x1.cp)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(dp)-v(x1.an)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(dp)-v(x1.cn)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(q0n)-v(q0p)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(q0p)-v(q0n)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(q1n)-v(q1p)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(q1p)-v(q1n)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.an)-v(q0p)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.an)-v(x1.ap)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.ap)-v(q0n)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.ap)-v(x1.an)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.cn)-v(x1.cp)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.cn)-v(x1.dp2)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.cp)-v(x1.cn)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.cp)-v(x1.dn2)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.dn2)-v(q1p)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.dn2)-v(x1.dp2)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.dp2)-v(q1n)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.dp2)-v(x1.dn2)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let mos_max_v = -10
let mos_peak_v = -10
let t = abs(v(nbias)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.a_tail)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.a_tail)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.b_tail)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.b_tail)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.c_tail)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.c_tail)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.d_tail)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.d_tail)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.e_tail)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.e_tail)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
print vce_max_v vbc_max_v mos_max_v vce_peak_v vbc_peak_v mos_peak_v
.endc
