* monitor_dac: static threshold of the monitor latch at the DAC's major carries, latch tracking

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias reference, 0.3 V over rppd like the bias block
vref rref 0 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 0
fref 0 nbias vsense 1
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* input at the data bus level through the ctle's 37.5 ohm, ramped 1 mV/ns from -320 mV; clocks held in the track phase
vcm cm 0 {vcc-0.15}
vd vd 0 pwl(0 -0.32 640n 0.32)
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5
vckp clkp 0 {vcc-1.15}
vckn clkn 0 {vcc-0.85}
vlo lo 0 0
vhi hi 0 {vdd}
vmon vcc vmon 0

* each latch on its own 37.5 ohm pair, so the bus common mode is one monitor's; codes 0 and 63 read their pin currents
vp0 sp sp0 0
vn0 sn sn0 0
rp0 sp0 dp0 37.5
rn0 sn0 dn0 37.5
vp63 sp sp63 0
vn63 sn sn63 0
rp63 sp63 dp63 37.5
rn63 sn63 dn63 37.5
rp1 sp dp1 37.5
rn1 sn dn1 37.5
rp15 sp dp15 37.5
rn15 sn dn15 37.5
rp16 sp dp16 37.5
rn16 sn dn16 37.5
rp31 sp dp31 37.5
rn31 sn dn31 37.5
rp32 sp dp32 37.5
rn32 sn dn32 37.5
rp47 sp dp47 37.5
rn47 sn dn47 37.5
rp48 sp dp48 37.5
rn48 sn dn48 37.5
rp62 sp dp62 37.5
rn62 sn dn62 37.5

* code bits, least significant first
x0 dp0 dn0 clkp clkn lo lo lo lo lo lo q0p q0n nbias vmon vdd 0 monitor
x1 dp1 dn1 clkp clkn hi lo lo lo lo lo q1p q1n nbias vmon vdd 0 monitor
x15 dp15 dn15 clkp clkn hi hi hi hi lo lo q15p q15n nbias vmon vdd 0 monitor
x16 dp16 dn16 clkp clkn lo lo lo lo hi lo q16p q16n nbias vmon vdd 0 monitor
x31 dp31 dn31 clkp clkn hi hi hi hi hi lo q31p q31n nbias vmon vdd 0 monitor
x32 dp32 dn32 clkp clkn lo lo lo lo lo hi q32p q32n nbias vmon vdd 0 monitor
x47 dp47 dn47 clkp clkn hi hi hi hi lo hi q47p q47n nbias vmon vdd 0 monitor
x48 dp48 dn48 clkp clkn lo lo lo lo hi hi q48p q48n nbias vmon vdd 0 monitor
x62 dp62 dn62 clkp clkn lo hi hi hi hi hi q62p q62n nbias vmon vdd 0 monitor
x63 dp63 dn63 clkp clkn hi hi hi hi hi hi q63p q63n nbias vmon vdd 0 monitor

.control
optran 0 0 0 50p 300n 0
op
let monitor_vcc_ma = 1e3 * i(vmon) / 10
print monitor_vcc_ma

* a dc sweep lost its operating point at the end codes, so the ramp is a slow transient
tran 1n 640n 0 1n
let o0 = v(q0p) - v(q0n)
let o1 = v(q1p) - v(q1n)
let o15 = v(q15p) - v(q15n)
let o16 = v(q16p) - v(q16n)
let o31 = v(q31p) - v(q31n)
let o32 = v(q32p) - v(q32n)
let o47 = v(q47p) - v(q47n)
let o48 = v(q48p) - v(q48n)
let o62 = v(q62p) - v(q62n)
let o63 = v(q63p) - v(q63n)
meas tran t0 when o0=0
meas tran t1 when o1=0
meas tran t15 when o15=0
meas tran t16 when o16=0
meas tran t31 when o31=0
meas tran t32 when o32=0
meas tran t47 when o47=0
meas tran t48 when o48=0
meas tran t62 when o62=0
meas tran t63 when o63=0

* thresholds at the latch's own bus pins, where the ramp crosses each decision
let dbus0 = v(dp0) - v(dn0)
let dbus1 = v(dp1) - v(dn1)
let dbus15 = v(dp15) - v(dn15)
let dbus16 = v(dp16) - v(dn16)
let dbus31 = v(dp31) - v(dn31)
let dbus32 = v(dp32) - v(dn32)
let dbus47 = v(dp47) - v(dn47)
let dbus48 = v(dp48) - v(dn48)
let dbus62 = v(dp62) - v(dn62)
let dbus63 = v(dp63) - v(dn63)
meas tran th0 find dbus0 at=$&t0
meas tran th1 find dbus1 at=$&t1
meas tran th15 find dbus15 at=$&t15
meas tran th16 find dbus16 at=$&t16
meas tran th31 find dbus31 at=$&t31
meas tran th32 find dbus32 at=$&t32
meas tran th47 find dbus47 at=$&t47
meas tran th48 find dbus48 at=$&t48
meas tran th62 find dbus62 at=$&t62
meas tran th63 find dbus63 at=$&t63
let step_mv = 1e3 * (th63 - th0) / 63
let carry16_mv = 1e3 * (th16 - th15)
let carry32_mv = 1e3 * (th32 - th31)
let carry48_mv = 1e3 * (th48 - th47)
let mid_mv = 1e3 * (th31 + th32) / 2
print step_mv carry16_mv carry32_mv carry48_mv mid_mv th0 th63

* fraction of the bus at the latch input, from 100 ns either side of the middle
meas tran bus_hi find dbus32 at=420n
meas tran bus_lo find dbus32 at=220n
meas tran x_hi find v(x32.xp) at=420n
meas tran x_hi_n find v(x32.xn) at=420n
meas tran x_lo find v(x32.xp) at=220n
meas tran x_lo_n find v(x32.xn) at=220n
let fraction = ((x_hi - x_hi_n) - (x_lo - x_lo_n)) / (bus_hi - bus_lo)

* the current that codes 0 and 63 draw from the p side less the n side, at zero input
meas tran ip0 find i(vp0) at=320n
meas tran in0 find i(vn0) at=320n
meas tran ip63 find i(vp63) at=320n
meas tran in63 find i(vn63) at=320n
let bus_diff0_ua = 1e6 * (ip0 - in0)
let bus_diff63_ua = 1e6 * (ip63 - in63)
print fraction bus_diff0_ua bus_diff63_ua
.endc
