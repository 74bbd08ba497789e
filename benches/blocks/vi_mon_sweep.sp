* vi_mon_sweep: thresholds, hysteresis, current and input leakage with vi swept slowly both ways
.option reltol=1e-4

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias nbias vctl vcc vdd 0 bias

* vi rides on vctl: held 0.25 V under it, swept up at 25 mV/us, held, swept down, held
vvi vi vctl pwl(0 -0.25 2u -0.25 22u 0.25 24u 0.25 44u -0.25 46u -0.25)
vcc_mon vcc_mon vcc 0
vdd_mon vdd_mon vdd 0
xmon vi vctl vi_low vi_high nbias vcc_mon vdd_mon 0 vi_mon

* flags drive one logic input each
xlh_p high_in vi_high vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlh_n high_in vi_high 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xll_p low_in vi_low vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xll_n low_in vi_low 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.control
tran 10n 46u 0 5n
rusage time tranpoints

* thresholds as vi - vctl where a flag crosses vdd/2
let half = vdd/2
let dvi = v(vi) - v(vctl)
meas tran high_rise find dvi when v(vi_high)=half rise=1
meas tran high_fall find dvi when v(vi_high)=half fall=1
meas tran low_fall find dvi when v(vi_low)=half fall=1
meas tran low_rise find dvi when v(vi_low)=half rise=1
let high_up_mv = 1e3 * high_rise
let high_down_mv = 1e3 * high_fall
let low_up_mv = 1e3 * low_fall
let low_down_mv = 1e3 * low_rise
let high_hyst_mv = high_up_mv - high_down_mv
let low_hyst_mv = low_up_mv - low_down_mv
print high_up_mv high_down_mv low_up_mv low_down_mv high_hyst_mv low_hyst_mv

* flags at the holds: vi_low only at the bottom, vi_high only at the top
meas tran low_at_bottom find v(vi_low) at=1.9u
meas tran high_at_bottom find v(vi_high) at=1.9u
meas tran low_at_top find v(vi_low) at=23.9u
meas tran high_at_top find v(vi_high) at=23.9u
print low_at_bottom high_at_bottom low_at_top high_at_top

* supply current and vi leakage in the holds
meas tran i_vcc_bottom avg i(vcc_mon) from=1u to=1.9u
meas tran i_vdd_bottom avg i(vdd_mon) from=1u to=1.9u
meas tran i_vcc_top avg i(vcc_mon) from=23u to=23.9u
meas tran i_vdd_top avg i(vdd_mon) from=23u to=23.9u
meas tran i_vi_bottom avg i(vvi) from=1u to=1.9u
meas tran i_vi_top avg i(vvi) from=23u to=23.9u
meas tran vctl_v avg v(vctl) from=1u to=1.9u
let vcc_ua = -1e6 * min(i_vcc_bottom, i_vcc_top)
let vdd_ua = -1e6 * min(i_vdd_bottom, i_vdd_top)
let total_ua = vcc_ua + vdd_ua
let leak_vi_pa = 1e12 * max(abs(i_vi_bottom), abs(i_vi_top))
print vcc_ua vdd_ua total_ua leak_vi_pa vctl_v

* device rules over the whole sweep
let vds_pair = max(vecmax(v(xmon.s1) - v(xmon.d1)), vecmax(v(xmon.s2) - v(xmon.d2)))
let vds_tail = max(vecmax(vcc - v(xmon.s1)), vecmax(vcc - v(xmon.s2)))
let vgd_pair = max(vecmax(abs(v(vi) - v(xmon.d1))), vecmax(abs(v(vctl) - v(xmon.d2))))
let vgs_pair = max(vecmax(abs(v(xmon.s1) - v(vi))), vecmax(abs(v(xmon.s2) - v(vctl))))
let vds_cascode = max(vecmax(v(xmon.d1) - v(xmon.q1)), vecmax(v(xmon.d2) - v(xmon.q2)))
let vds_reference = max(vecmax(v(xmon.ref_c)), vecmax(vcc - v(xmon.ref_g)))
let mos_max_v = max(max(max(vds_pair, vds_tail), max(vgd_pair, vgs_pair)), max(vds_cascode, vds_reference))
print mos_max_v
.endc
