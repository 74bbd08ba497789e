* bias: start-up from a supply ramp
vcc vcc 0 pwl 0 0 20n {vcc}
vdd vdd 0 pwl 0 0 20n {vdd}
xbias nbias vctl vcc vdd 0 bias
vunit unit_d 0 0.6
xunit unit_d nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

.control
tran 0.1n 400n
meas tran nbias_end_v find v(nbias) at=400n
meas tran vctl_end_v find v(vctl) at=400n
meas tran unit_end_ua find i(vunit) at=400n
let unit_end_ua = -1e6 * unit_end_ua
meas tran nbias_max_v max v(nbias)
meas tran vctl_max_v max v(vctl)
* the pass pmos sees up to vcc across it until vctl is up
meas tran vctl_up_s when v(vctl)=1.4 rise=1
let vctl_up_ns = 1e9 * vctl_up_s
print nbias_end_v vctl_end_v unit_end_ua nbias_max_v vctl_max_v vctl_up_ns
.endc
