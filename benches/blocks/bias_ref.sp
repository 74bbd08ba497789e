* bias: reference current, vctl and swing tracking
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias nbias vctl vcc vdd 0 bias

* unit copy at 0.6 V
vunit unit_d 0 0.6
xunit unit_d nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* swing: unit into 3 kohm of the loads' rppd
vload load_top 0 0.9
xload load_top load_d 0 rppd w=2e-6 l=22.88e-6 m=1 b=0
xswing load_d nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* vctl load: 150 uA sunk at 10 ns, then 50 uA pushed back in at 30 ns, 20 ps edges
iload vctl 0 dc 0 ac 1 pwl(0 0 10n 0 10.02n 150u 30n 150u 30.02n -50u)

.control
op
let nbias_v = v(nbias)
let vctl_v = v(vctl)
let unit_ua = 1e6 * -i(vunit)
let swing_mv = 1e3 * (v(load_top) - v(load_d))
let vcc_ma = 1e3 * -i(vcc)
let vdd_ma = 1e3 * -i(vdd)
let pass_vds_v = v(vcc) - v(vctl)
let pass_vgs_v = v(vcc) - v(xbias.ctl_gate)
print nbias_v vctl_v unit_ua swing_mv vcc_ma vdd_ma pass_vds_v pass_vgs_v

ac lin 1 1k 1k
let vctl_rout_ohm = abs(v(vctl))
print vctl_rout_ohm

* a peak well above the low-frequency value would mean a poorly damped loop
ac dec 20 100k 20g
let zmag = abs(v(vctl))
let vctl_zpeak_ohm = vecmax(zmag)
print vctl_zpeak_ohm

tran 10p 50n
meas tran vctl_idle find v(vctl) at=9.9n
meas tran vctl_sink find v(vctl) at=29.9n
meas tran vctl_source find v(vctl) at=49.9n
meas tran vctl_low min v(vctl) from=10n to=30n
meas tran vctl_high max v(vctl) from=30n to=50n
let vctl_step_mv = 1e3 * (vctl_idle - vctl_sink)
let vctl_back_mv = 1e3 * (vctl_source - vctl_idle)
let vctl_dip_mv = 1e3 * (vctl_idle - vctl_low)
let vctl_kick_mv = 1e3 * (vctl_high - vctl_idle)
print vctl_step_mv vctl_back_mv vctl_dip_mv vctl_kick_mv
.endc
