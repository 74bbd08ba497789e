* fd_pump_tran: pump current, hold leakage, trim step, and the vf preset from both ends of its travel
* rshunt gives the preset's steered-off cascode emitters a path at the operating point and adds
* vf/1e12 (1.4 to 1.8 pA) to every held-vf current
.option reltol=1e-4 rshunt=1e12

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias vcc nbias 100u
xmbias nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
vctl vctl 0 1.6

* vf held at 1.4, 1.6 and 1.8 V: up to 3 ns, dn to 6 ns, idle to 20 ns, disabled to 40 ns
vs_up vcc s_upp pwl(0 0 3n 0 3.02n 0.3)
vs_un vcc s_upn pwl(0 0.3 3n 0.3 3.02n 0)
vs_dp vcc s_dnp pwl(0 0.3 3n 0.3 3.02n 0 6n 0 6.02n 0.3)
vs_dn vcc s_dnn pwl(0 0 3n 0 3.02n 0.3 6n 0.3 6.02n 0)
vs_en s_en 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vs_lo s_lo 0 1.4
vs_mid s_mid 0 1.6
vs_hi s_hi 0 1.8
* preset 100 to 700 ns, in the second run only
vs_pre s_pre 0 pwl(0 0 100n 0 100.05n {vdd} 700n {vdd} 700.05n 0)
xlo s_upp s_upn s_dnp s_dnn s_en 0 0 s_lo vctl nbias vcc vdd 0 s_pre fd_pump
xmid s_upp s_upn s_dnp s_dnn s_en 0 0 s_mid vctl nbias vcc vdd 0 s_pre fd_pump
xhi s_upp s_upn s_dnp s_dnn s_en 0 0 s_hi vctl nbias vcc vdd 0 s_pre fd_pump

* vf free: one 1 UI up pulse, one dn pulse, disable, then each trim
vctl2 vctl2 0 1.6
vt_up vcc t_upp_s pulse(0.3 0 1n 20p 20p 42.5p 100n)
vt_un vcc t_upn_s pulse(0 0.3 1n 20p 20p 42.5p 100n)
vt_dp vcc t_dnp_s pulse(0.3 0 3n 20p 20p 42.5p 100n)
vt_dn vcc t_dnn_s pulse(0 0.3 3n 20p 20p 42.5p 100n)
rt_up t_upp_s t_upp 1k
rt_un t_upn_s t_upn 1k
rt_dp t_dnp_s t_dnp 1k
rt_dn t_dnn_s t_dnn 1k
vt_en t_en 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vt_tu t_tu 0 pwl(0 0 7n 0 7.05n {vdd})
vt_td t_td 0 pwl(0 0 9n 0 9.05n {vdd})
xt t_upp t_upn t_dnp t_dnn t_en t_tu t_td t_vf vctl2 nbias vcc vdd 0 0 fd_pump

* vf free, held at the bottom and the top of its travel until 90 ns, then preset
vp_hi p_hi 0 {vcc}
vp_lo p_lo 0 {vcc-0.3}
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
vp_hold p_hold 0 pwl(0 1 90n 1 90.1n 0)
vp_bottom p_bottom 0 1.4
vp_top p_top 0 1.8
sp_bottom pb_vf p_bottom p_hold 0 hold
sp_top pt_vf p_top p_hold 0 hold
vcc_p vcc_p 0 {vcc}
vdd_p vdd_p 0 {vdd}
xpb p_lo p_hi p_lo p_hi t_en 0 0 pb_vf vctl nbias vcc_p vdd_p 0 s_pre fd_pump
xpt p_lo p_hi p_lo p_hi t_en 0 0 pt_vf vctl nbias vcc_p vdd_p 0 s_pre fd_pump
* the pump's operating point needs these hints
.nodeset v(xlo.up_src)=2.0 v(xlo.gate_off)=1.4 v(xlo.gate_on)=2.2 v(xlo.gate_top)=2.2
.nodeset v(xmid.up_src)=2.0 v(xmid.gate_off)=1.4 v(xmid.gate_on)=2.2 v(xmid.gate_top)=2.2
.nodeset v(xhi.up_src)=2.0 v(xhi.gate_off)=1.4 v(xhi.gate_on)=2.2 v(xhi.gate_top)=2.2
.nodeset v(xt.up_src)=2.0 v(xt.gate_off)=1.4 v(xt.gate_on)=2.2 v(xt.gate_top)=2.2
.nodeset v(xpb.up_src)=2.0 v(xpb.gate_off)=1.4 v(xpb.gate_on)=2.2 v(xpb.gate_top)=2.2
.nodeset v(xpt.up_src)=2.0 v(xpt.gate_off)=1.4 v(xpt.gate_on)=2.2 v(xpt.gate_top)=2.2
.ic v(t_vf)=1.6

.control
let cf = 10p
tran 1p 40n
foreach node lo mid hi
  meas tran i_up avg i(vs_$node) from=2.5n to=3n
  meas tran i_dn avg i(vs_$node) from=5.5n to=6n
  meas tran i_idle avg i(vs_$node) from=19n to=20n
  meas tran i_hold avg i(vs_$node) from=39n to=40n
  let up_ua_{$node} = 1e6 * i_up
  let dn_ua_{$node} = -1e6 * i_dn
  let idle_pa_{$node} = 1e12 * i_idle
  let hold_pa_{$node} = 1e12 * i_hold
  print up_ua_{$node} dn_ua_{$node} idle_pa_{$node} hold_pa_{$node}
end
meas tran i_vcc avg i(vcc) from=19n to=20n
meas tran i_vdd avg i(vdd) from=19n to=20n
let vcc_ma = -1e3 * i_vcc / 4
let vdd_ua = -1e6 * i_vdd / 4
print vcc_ma vdd_ua

* the preset divider draws a steady current from vctl2, taken off each charge
meas tran i_divider avg i(vctl2) from=0.2n to=0.9n
meas tran q_up integ i(vctl2) from=0.9n to=2.9n
meas tran q_dn integ i(vctl2) from=2.9n to=4.9n
meas tran q_en integ i(vctl2) from=4.9n to=6.9n
meas tran q_trim_up integ i(vctl2) from=6.9n to=8.9n
meas tran q_trim_dn integ i(vctl2) from=8.9n to=11.9n
let up_pulse_uv = 1e6 * (q_up - 2n * i_divider) / cf
let dn_pulse_uv = 1e6 * (q_dn - 2n * i_divider) / cf
let en_step_uv = 1e6 * (q_en - 2n * i_divider) / cf
let trim_up_uv = 1e6 * (q_trim_up - 2n * i_divider) / cf
let trim_dn_uv = 1e6 * (q_trim_dn - 3n * i_divider) / cf
let ideal_pulse_uv = 1e6 * 20u * 62.5p / cf
print up_pulse_uv dn_pulse_uv ideal_pulse_uv en_step_uv trim_up_uv trim_dn_uv
meas tran vf_start find v(t_vf) at=0.9n
meas tran vf_end find v(t_vf) at=11.9n
let vf_net_uv = 1e6 * (vf_end - vf_start)
print vf_net_uv

* second run: preset asserted from 100 to 700 ns, released, then held to 10.2 us
tran 1n 10.2u 0 50n
rusage time tranpoints
meas tran vsearch find v(xpb.vsearch) at=690n
meas tran vf_bottom find v(pb_vf) at=690n
meas tran vf_top find v(pt_vf) at=690n
let search_mv = 1e3 * (vsearch - 1.6)
let vf_bottom_mv = 1e3 * (vf_bottom - 1.6)
let vf_top_mv = 1e3 * (vf_top - 1.6)
print search_mv vf_bottom_mv vf_top_mv

* settling: last time each vf is 10 mV or more short of its final value
let bottom_edge = vf_bottom - 0.01
let top_edge = vf_top + 0.01
meas tran t_bottom when v(pb_vf)=bottom_edge cross=last
meas tran t_top when v(pt_vf)=top_edge cross=last
let settle_bottom_ns = 1e9 * (t_bottom - 100n)
let settle_top_ns = 1e9 * (t_top - 100n)
print settle_bottom_ns settle_top_ns

* release step, 100 ns after the preset falls
meas tran vb_released find v(pb_vf) at=800n
meas tran vt_released find v(pt_vf) at=800n
let release_bottom_uv = 1e6 * (vb_released - vf_bottom)
let release_top_uv = 1e6 * (vt_released - vf_top)
print release_bottom_uv release_top_uv

* held vf: preset drive, and the disabled current before the preset and after its release
foreach node lo mid hi
  meas tran i_preset avg i(vs_$node) from=600n to=690n
  meas tran i_before avg i(vs_$node) from=60n to=95n
  meas tran i_after avg i(vs_$node) from=1.1u to=1.2u
  meas tran i_late avg i(vs_$node) from=9.7u to=10.2u
  let preset_ua_{$node} = 1e6 * i_preset
  let before_pa_{$node} = 1e12 * i_before
  let after_pa_{$node} = 1e12 * i_after
  let late_pa_{$node} = 1e12 * i_late
  print preset_ua_{$node} before_pa_{$node} after_pa_{$node} late_pa_{$node}
end
meas tran i_vcc_preset avg i(vcc_p) from=600n to=690n
meas tran i_vcc_idle avg i(vcc_p) from=9.7u to=10.2u
let preset_vcc_ua = -1e6 * (i_vcc_preset - i_vcc_idle) / 2
print preset_vcc_ua
.endc
