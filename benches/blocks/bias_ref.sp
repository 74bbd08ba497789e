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

* vctl source resistance
iprobe vctl 0 dc 0 ac 1

.control
op
let nbias_v = v(nbias)
let vctl_v = v(vctl)
let unit_ua = 1e6 * -i(vunit)
let swing_mv = 1e3 * (v(load_top) - v(load_d))
let vcc_ma = 1e3 * -i(vcc)
let vdd_ma = 1e3 * -i(vdd)
print nbias_v vctl_v unit_ua swing_mv vcc_ma vdd_ma
ac lin 1 1k 1k
let vctl_rout_ohm = abs(v(vctl))
print vctl_rout_ohm
.endc
