* monitor_load: load that one monitor puts on a data bus side, against one sampler's, latches tracking

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias reference, 0.3 V over rppd like the bias block
vref rref 0 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 0
fref 0 nbias vsense 1
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* each p pin is driven alone at the bus level, the n pins held there; clocks held in the track phase
vmp mp 0 dc {vcc-0.15} ac 1
vmn mn 0 {vcc-0.15}
vsp sp 0 dc {vcc-0.15} ac 1
vsn sn 0 {vcc-0.15}
vckp clkp 0 {vcc-1.15}
vckn clkn 0 {vcc-0.85}
vlo lo 0 0
vhi hi 0 {vdd}
vmon vcc vmon 0

xmon mp mn clkp clkn lo lo lo lo lo hi mqp mqn nbias vmon vdd 0 monitor
xsam sp sn clkp clkn sqp sqn nbias vcc 0 sampler

.control
optran 0 0 0 50p 300n 0
op
let monitor_vcc_ma = 1e3 * i(vmon)
let monitor_bus_ua = -1e6 * i(vmp)
let input_cm_drop_mv = 1e3 * (v(mp) - (v(xmon.xp) + v(xmon.xn)) / 2)
print monitor_vcc_ma monitor_bus_ua input_cm_drop_mv
ac lin 1 8g 8g
let monitor_cap_ff = 1e15 * imag(-i(vmp)) / (2 * pi * 8e9)
let monitor_ohm = 1 / real(-i(vmp))
let sampler_cap_ff = 1e15 * imag(-i(vsp)) / (2 * pi * 8e9)
print monitor_cap_ff monitor_ohm sampler_cap_ff
.endc
