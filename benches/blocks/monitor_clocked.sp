* monitor_clocked: clocked threshold of the monitor latch at codes 0, 32 and 63, input ramped slowly

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias reference, 0.3 V over rppd like the bias block
vref rref 0 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 0
fref 0 nbias vsense 1
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* clk_i at follower level, 20 ps edges through 50 ohm, rising through zero at 510 ps + k 125 ps
vckcm ckcm 0 {vcc-1.0}
vcki cki_s ckcm pulse(-0.15 0.15 500p 20p 20p 42.5p 125p)
vckib ckib_s ckcm pulse(0.15 -0.15 500p 20p 20p 42.5p 125p)
rcki cki_s cki 50
rckib ckib_s ckib 50

* each latch has its own input ramp, 8 mV/ns over 10 ns, through the data bus's 37.5 ohm
vcm cm 0 {vcc-0.15}
vr0 r0 0 pwl(0 -0.30 0.5n -0.30 10.5n -0.22)
vr32 r32 0 pwl(0 -0.04 0.5n -0.04 10.5n 0.04)
vr63 r63 0 pwl(0 0.22 0.5n 0.22 10.5n 0.30)
ep0 sp0 cm r0 0 0.5
en0 sn0 cm r0 0 -0.5
ep32 sp32 cm r32 0 0.5
en32 sn32 cm r32 0 -0.5
ep63 sp63 cm r63 0 0.5
en63 sn63 cm r63 0 -0.5
rp0 sp0 dp0 37.5
rn0 sn0 dn0 37.5
rp32 sp32 dp32 37.5
rn32 sn32 dn32 37.5
rp63 sp63 dp63 37.5
rn63 sn63 dn63 37.5
vlo lo 0 0
vhi hi 0 {vdd}

* latches, each loaded by a sampler as its retiming stage
x0 dp0 dn0 cki ckib lo lo lo lo lo lo q0p q0n nbias vcc vdd 0 monitor
x32 dp32 dn32 cki ckib lo lo lo lo lo hi q32p q32n nbias vcc vdd 0 monitor
x63 dp63 dn63 cki ckib hi hi hi hi hi hi q63p q63n nbias vcc vdd 0 monitor
xl0 q0p q0n cki ckib l0p l0n nbias vcc 0 sampler
xl32 q32p q32n cki ckib l32p l32n nbias vcc 0 sampler
xl63 q63p q63n cki ckib l63p l63n nbias vcc 0 sampler

.option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear
.control
tran 1p 11n 0 1p
let o0 = v(q0p) - v(q0n)
let o32 = v(q32p) - v(q32n)
let o63 = v(q63p) - v(q63n)

* each decision is read 50 ps into its hold phase; the threshold is the ramp at the first edge that decides one
let k = 0
let e0 = 0
let e32 = 0
let e63 = 0
while k < 80
  let edge = 510e-12 + k * 125e-12
  let tread = edge + 50e-12
  meas tran r0 find o0 at=$&tread
  meas tran r32 find o32 at=$&tread
  meas tran r63 find o63 at=$&tread
  if (r0 gt 0) and (e0 eq 0)
    let e0 = edge
  end
  if (r32 gt 0) and (e32 eq 0)
    let e32 = edge
  end
  if (r63 gt 0) and (e63 eq 0)
    let e63 = edge
  end
  let k = k + 1
end
let first_ok = (e0 gt 510e-12) and (e32 gt 510e-12) and (e63 gt 510e-12)
print first_ok

* each threshold is read at the latch's own bus pins at that edge
let b0 = v(dp0) - v(dn0)
let b32 = v(dp32) - v(dn32)
let b63 = v(dp63) - v(dn63)
meas tran th0 find b0 at=$&e0
meas tran th32 find b32 at=$&e32
meas tran th63 find b63 at=$&e63
let th0_mv = 1e3 * th0
let th32_mv = 1e3 * th32
let th63_mv = 1e3 * th63
let step_mv = (th63_mv - th0_mv) / 63
print th0_mv th32_mv th63_mv step_mv
.endc
