* fd_pump_tran: pump current, hold leakage and trim step
.option reltol=1e-4

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias vcc nbias 100u
xmbias nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
vctl vctl 0 1.6

* vf held by a source, inputs set by alter
vs_up vcc s_upp dc 0.3
vs_un vcc s_upn dc 0
vs_dp vcc s_dnp dc 0.3
vs_dn vcc s_dnn dc 0
vs_en s_en 0 {vdd}
vs_vf s_vf 0 1.6
xs s_upp s_upn s_dnp s_dnn s_en 0 0 s_vf vctl nbias vcc vdd 0 fd_pump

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
xt t_upp t_upn t_dnp t_dnn t_en t_tu t_td t_vf vctl2 nbias vcc vdd 0 fd_pump
* dc path for the operating point only, 1e-16 A at 0.1 mV
rt_vf t_vf vctl2 1e12
.ic v(t_vf)=1.6

.control
let cf = 10p
foreach level 1.4 1.6 1.8
  alter vs_vf dc=$level
  alter vs_en dc=1.2
  alter vs_up dc=0
  alter vs_un dc=0.3
  op
  let i_up = -i(vs_vf)
  alter vs_up dc=0.3
  alter vs_un dc=0
  alter vs_dp dc=0
  alter vs_dn dc=0.3
  op
  let i_dn = i(vs_vf)
  alter vs_dp dc=0.3
  alter vs_dn dc=0
  op
  let i_idle = i(vs_vf)
  alter vs_en dc=0
  op
  let i_hold = i(vs_vf)
  let up_ua = 1e6 * i_up
  let dn_ua = 1e6 * i_dn
  let idle_pa = 1e12 * i_idle
  let hold_pa = 1e12 * i_hold
  echo "vf $level"
  print up_ua dn_ua idle_pa hold_pa
end

alter vs_vf dc=1.6
alter vs_en dc=1.2
op
let vcc_ma = -1e3 * i(vcc)
let vdd_ua = -1e6 * i(vdd)
print vcc_ma vdd_ua

tran 1p 12n
meas tran q_up integ i(vctl2) from=0.9n to=2.9n
meas tran q_dn integ i(vctl2) from=2.9n to=4.9n
meas tran q_en integ i(vctl2) from=4.9n to=6.9n
meas tran q_trim_up integ i(vctl2) from=6.9n to=8.9n
meas tran q_trim_dn integ i(vctl2) from=8.9n to=11.9n
let up_pulse_uv = 1e6 * q_up / cf
let dn_pulse_uv = 1e6 * q_dn / cf
let en_step_uv = 1e6 * q_en / cf
let trim_up_uv = 1e6 * q_trim_up / cf
let trim_dn_uv = 1e6 * q_trim_dn / cf
let ideal_pulse_uv = 1e6 * 20u * 62.5p / cf
print up_pulse_uv dn_pulse_uv ideal_pulse_uv en_step_uv trim_up_uv trim_dn_uv
meas tran vf_start find v(t_vf) at=0.9n
meas tran vf_end find v(t_vf) at=11.9n
let vf_net_uv = 1e6 * (vf_end - vf_start)
print vf_net_uv
.endc
