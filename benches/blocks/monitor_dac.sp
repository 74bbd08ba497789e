* monitor_dac: static threshold of the monitor latch at the DAC's major carries, latch tracking

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias reference, 0.3 V over rppd like the bias block
vref rref 0 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 0
fref 0 nbias vsense 1
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* input at the data bus level, swept differentially; clocks held in the track phase
vcm cm 0 {vcc-0.15}
vd vd 0 0
ep dp cm vd 0 0.5
en dn cm vd 0 -0.5
vckp clkp 0 {vcc-1.15}
vckn clkn 0 {vcc-0.85}
vlo lo 0 0
vhi hi 0 {vdd}
vmon vcc vmon 0

* code bits, least significant first
x0 dp dn clkp clkn lo lo lo lo lo lo q0p q0n nbias vmon vdd 0 monitor
x1 dp dn clkp clkn hi lo lo lo lo lo q1p q1n nbias vmon vdd 0 monitor
x15 dp dn clkp clkn hi hi hi hi lo lo q15p q15n nbias vmon vdd 0 monitor
x16 dp dn clkp clkn lo lo lo lo hi lo q16p q16n nbias vmon vdd 0 monitor
x31 dp dn clkp clkn hi hi hi hi hi lo q31p q31n nbias vmon vdd 0 monitor
x32 dp dn clkp clkn lo lo lo lo lo hi q32p q32n nbias vmon vdd 0 monitor
x47 dp dn clkp clkn hi hi hi hi lo hi q47p q47n nbias vmon vdd 0 monitor
x48 dp dn clkp clkn lo lo lo lo hi hi q48p q48n nbias vmon vdd 0 monitor
x62 dp dn clkp clkn lo hi hi hi hi hi q62p q62n nbias vmon vdd 0 monitor
x63 dp dn clkp clkn hi hi hi hi hi hi q63p q63n nbias vmon vdd 0 monitor

.control
op
let monitor_vcc_ma = 1e3 * i(vmon) / 10
print monitor_vcc_ma
dc vd -0.45 0.45 0.25m
meas dc th0 when v(q0p)=v(q0n)
meas dc th1 when v(q1p)=v(q1n)
meas dc th15 when v(q15p)=v(q15n)
meas dc th16 when v(q16p)=v(q16n)
meas dc th31 when v(q31p)=v(q31n)
meas dc th32 when v(q32p)=v(q32n)
meas dc th47 when v(q47p)=v(q47n)
meas dc th48 when v(q48p)=v(q48n)
meas dc th62 when v(q62p)=v(q62n)
meas dc th63 when v(q63p)=v(q63n)
let step_mv = 1e3 * (th63 - th0) / 63
let carry16_mv = 1e3 * (th16 - th15)
let carry32_mv = 1e3 * (th32 - th31)
let carry48_mv = 1e3 * (th48 - th47)
let mid_mv = 1e3 * (th31 + th32) / 2
print step_mv carry16_mv carry32_mv carry48_mv mid_mv th0 th63
.endc
