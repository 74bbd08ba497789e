* sampler at 16 Gb/s, data from the ctle, four samplers on i, ib, q, qb

vcc vcc 0 {vcc}

* bias reference, 0.3 V over rppd like the bias block
vref rref 0 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 0
fref 0 nbias vsense 1
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* 32 bits of data, 400 mVppd into the ctle at 2.0 V
vcm incm 0 2.0
vinp ins incm pwl(0p -0.1 252.5p -0.1 272.5p 0.1 377.5p 0.1 397.5p -0.1 440p -0.1 460p 0.1 502.5p 0.1 522.5p -0.1 690p -0.1 710p 0.1 752.5p 0.1 772.5p -0.1 815p -0.1 835p 0.1 1002.5p 0.1 1022.5p -0.1 1127.5p -0.1 1147.5p 0.1 1190p 0.1 1210p -0.1 1252.5p -0.1 1272.5p 0.1 1315p 0.1 1335p -0.1 1377.5p -0.1 1397.5p 0.1 1502.5p 0.1 1522.5p -0.1 1752.5p -0.1 1772.5p 0.1 1877.5p 0.1 1897.5p -0.1 1940p -0.1 1960p 0.1 2127.5p 0.1 2147.5p -0.1)
vinn insn incm pwl(0p 0.1 252.5p 0.1 272.5p -0.1 377.5p -0.1 397.5p 0.1 440p 0.1 460p -0.1 502.5p -0.1 522.5p 0.1 690p 0.1 710p -0.1 752.5p -0.1 772.5p 0.1 815p 0.1 835p -0.1 1002.5p -0.1 1022.5p 0.1 1127.5p 0.1 1147.5p -0.1 1190p -0.1 1210p 0.1 1252.5p 0.1 1272.5p -0.1 1315p -0.1 1335p 0.1 1377.5p 0.1 1397.5p -0.1 1502.5p -0.1 1522.5p 0.1 1752.5p 0.1 1772.5p -0.1 1877.5p -0.1 1897.5p 0.1 1940p 0.1 1960p -0.1 2127.5p -0.1 2147.5p 0.1)
rinp ins inp 50
rinn insn inn 50
xctle inp inn dp dn nbias vcc 0 ctle

* clocks at follower level, 20 ps edges through 50 ohm, clk_i rising in the middle of even bits
vckcm ckcm 0 {vcc-1.0}
vcki cki_s ckcm pulse(-0.15 0.15 221.25p 20p 20p 42.5p 125p)
vckib ckib_s ckcm pulse(0.15 -0.15 221.25p 20p 20p 42.5p 125p)
vckq ckq_s ckcm pulse(-0.15 0.15 252.5p 20p 20p 42.5p 125p)
vckqb ckqb_s ckcm pulse(0.15 -0.15 252.5p 20p 20p 42.5p 125p)
rcki cki_s cki 50
rckib ckib_s ckib 50
rckq ckq_s ckq 50
rckqb ckqb_s ckqb 50

xd0 dp dn cki ckib d0p d0n nbias vcc 0 sampler
xd1 dp dn ckib cki d1p d1n nbias vcc 0 sampler
xe0 dp dn ckq ckqb e0p e0n nbias vcc 0 sampler
xe1 dp dn ckqb ckq e1p e1n nbias vcc 0 sampler

* next stages: the phase detector and a 4 GHz demultiplexer on each data sampler
xpd d0p d0n e0p e0n d1p d1n e1p e1n cki ckib upp upn dnp dnn nbias vcc 0 alexander_pd
rupp vcc upp 1k
vhcm hcm 0 {vcc-1.0}
vh h_s hcm pulse(-0.15 0.15 300p 20p 20p 105p 250p)
vhb hb_s hcm pulse(0.15 -0.15 300p 20p 20p 105p 250p)
rh h_s h 50
rhb hb_s hb 50
xdm0 d0p d0n h hb m0p m0n m1p m1n nbias vcc 0 demux12
xdm1 d1p d1n h hb m2p m2n m3p m3n nbias vcc 0 demux12

.option reltol=1e-3
.control
tran 0.5p 2.45n
let dd0 = v(d0p) - v(d0n)
let dd1 = v(d1p) - v(d1n)
let dck = v(cki) - v(ckib)
compose pattern values 0 1 1 0 1 0 0 0 1 0 1 1 1 0 0 1 0 1 0 1 1 0 0 0 0 1 1 0 1 1 1 0

* bit k is taken at 231.25 ps + k UI, by d0 for even k and d1 for odd k
let errors = 0
let level = 0
let k = 0
while k < 32
  let tcheck = 231.25e-12 + k*62.5e-12 + 50e-12
  meas tran q0 find dd0 at=$&tcheck
  meas tran q1 find dd1 at=$&tcheck
  let odd = k - 2*floor(k/2)
  let taken = q0*(1 - odd) + q1*odd
  let errors = errors + abs((taken gt 0) - pattern[k])
  let level = level + abs(taken)/32
  let k = k + 1
end
let swing_mvppd = 2000*level
print errors swing_mvppd

* clock to output over the eight d0 transitions of the pattern
meas tran tclk when dck=0 rise=1
let delays = 0
let n = 1
while n le 8
  meas tran tq when dd0=0 cross=$&n
  let tedge = tclk + 125e-12*floor((tq - tclk)/125e-12)
  let delays = delays + (tq - tedge)
  let n = n + 1
end
let clk_to_q_ps = 1e12*delays/8
print clk_to_q_ps
.endc
