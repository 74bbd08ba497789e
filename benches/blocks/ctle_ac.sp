* ctle: differential ac gain with the data-bus loads
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias nbias vctl vcc vdd 0 bias
xin padp padn vterm vcc 0 rx_input
vinp padp vterm dc 0 ac 0.5
vinn padn vterm dc 0 ac -0.5
vctle vcc_ctle 0 {vcc}
xctle padp padn outp outn nbias vcc_ctle 0 ctle
iout outn outp dc 0 ac 0

* data-bus loads: four samplers, fd and monitor latch as npn pairs on a clock transistor
vlck lck 0 {vcc-1.0}
xlda1 lcp1 outp lse1 0 npn13G2 Nx=2
xldb1 lcn1 outn lse1 0 npn13G2 Nx=2
xldc1 lse1 lck lst1 0 npn13G2 Nx=2
xldt1 lst1 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda1 vcc lcp1 100
rldb1 vcc lcn1 100
cwa1 outp 0 10f
cwb1 outn 0 10f
xlda2 lcp2 outp lse2 0 npn13G2 Nx=2
xldb2 lcn2 outn lse2 0 npn13G2 Nx=2
xldc2 lse2 lck lst2 0 npn13G2 Nx=2
xldt2 lst2 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda2 vcc lcp2 100
rldb2 vcc lcn2 100
cwa2 outp 0 10f
cwb2 outn 0 10f
xlda3 lcp3 outp lse3 0 npn13G2 Nx=2
xldb3 lcn3 outn lse3 0 npn13G2 Nx=2
xldc3 lse3 lck lst3 0 npn13G2 Nx=2
xldt3 lst3 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda3 vcc lcp3 100
rldb3 vcc lcn3 100
cwa3 outp 0 10f
cwb3 outn 0 10f
xlda4 lcp4 outp lse4 0 npn13G2 Nx=2
xldb4 lcn4 outn lse4 0 npn13G2 Nx=2
xldc4 lse4 lck lst4 0 npn13G2 Nx=2
xldt4 lst4 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda4 vcc lcp4 100
rldb4 vcc lcn4 100
cwa4 outp 0 10f
cwb4 outn 0 10f
xlda5 lcp5 outp lse5 0 npn13G2 Nx=2
xldb5 lcn5 outn lse5 0 npn13G2 Nx=2
xldc5 lse5 lck lst5 0 npn13G2 Nx=2
xldt5 lst5 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda5 vcc lcp5 100
rldb5 vcc lcn5 100
cwa5 outp 0 10f
cwb5 outn 0 10f
xlda6 lcp6 outp lse6 0 npn13G2 Nx=2
xldb6 lcn6 outn lse6 0 npn13G2 Nx=2
xldc6 lse6 lck lst6 0 npn13G2 Nx=2
xldt6 lst6 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=30
rlda6 vcc lcp6 100
rldb6 vcc lcn6 100
cwa6 outp 0 10f
cwb6 outn 0 10f

.control
op
let vce_q1 = v(outn) - v(xctle.emp)
let vce_q2 = v(outp) - v(xctle.emn)
let vce_q3 = v(xctle.emp) - v(xctle.tailp)
let vce_q4 = v(xctle.emn) - v(xctle.tailn)
let vbc_q1 = v(padp) - v(outn)
let vbc_q2 = v(padn) - v(outp)
let vbc_q3 = v(xctle.vcas) - v(xctle.emp)
let vbc_q4 = v(xctle.vcas) - v(xctle.emn)
let vce_in = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2)) / 2
let vce_cas = (vce_q3 + vce_q4 + abs(vce_q3 - vce_q4)) / 2
let vce_max_v = (vce_in + vce_cas + abs(vce_in - vce_cas)) / 2
let vbc_in = (vbc_q1 + vbc_q2 + abs(vbc_q1 - vbc_q2)) / 2
let vbc_cas = (vbc_q3 + vbc_q4 + abs(vbc_q3 - vbc_q4)) / 2
let vbc_max_v = (vbc_in + vbc_cas + abs(vbc_in - vbc_cas)) / 2
let tail_vd_v = (v(xctle.tailp) + v(xctle.tailn) + abs(v(xctle.tailp) - v(xctle.tailn))) / 2
let vterm_v = v(vterm)
let ctle_vcc_ma = -1e3 * i(vctle)
print vterm_v vce_max_v vbc_max_v tail_vd_v ctle_vcc_ma

ac dec 50 10meg 40g
let gain = db(v(outp) - v(outn))
meas ac dc_gain_db find gain at=10meg
meas ac gain_8g_db find gain at=8g
let peaking_db = gain_8g_db - dc_gain_db
let slope = deriv(gain)
meas ac peak_freq_hz when slope=0 fall=1
let peak_freq_ghz = peak_freq_hz / 1e9
print dc_gain_db gain_8g_db peaking_db peak_freq_ghz

alter vinp ac = 0
alter vinn ac = 0
alter iout ac = 1
ac dec 50 10meg 80g
let zout = mag(v(outp) - v(outn))
meas ac zout_diff_ohm find zout at=10meg
let zout_edge = zout_diff_ohm / sqrt(2)
meas ac pole_hz when zout=zout_edge fall=1
let out_pole_ghz = pole_hz / 1e9
print zout_diff_ohm out_pole_ghz
.endc
