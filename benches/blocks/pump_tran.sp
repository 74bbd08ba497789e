* pump: up for 10 ns, dn for 10 ns, both for 4 ns, then 12 ns idle for the disabled leakage

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vctl vctl 0 1.6
von en 0 {vdd}

* bias reference, 0.3 V over rppd like the bias block
vref rref 0 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 0
fref 0 nbias vsense 1
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* up 2-12 ns, dn 14-24 ns, both 24-28 ns, at collector level through the detector's load
vupp upp_s vcc pwl(0 -0.3 2n -0.3 2.02n 0 12n 0 12.02n -0.3 24n -0.3 24.02n 0 28n 0 28.02n -0.3)
vupn upn_s vcc pwl(0 0 2n 0 2.02n -0.3 12n -0.3 12.02n 0 24n 0 24.02n -0.3 28n -0.3 28.02n 0)
vdnp dnp_s vcc pwl(0 -0.3 14n -0.3 14.02n 0 28n 0 28.02n -0.3)
vdnn dnn_s vcc pwl(0 0 14n 0 14.02n -0.3 28n -0.3 28.02n 0)
rupp upp_s upp 470
rupn upn_s upn 470
rdnp dnp_s dnp 470
rdnn dnn_s dnn 470

* free running into its own Ci and Rp
xa upp upn dnp dnn en vpa via vctl nbias vcc vdd 0 pump
.ic v(via)=1.6

* vi held at the ends and the middle of its travel
vlo vilo 0 1.4
vmid vimid 0 1.6
vhi vihi 0 1.8
xlo upp upn dnp dnn en vplo vilo vctl nbias vcc vdd 0 pump
xmid upp upn dnp dnn en vpmid vimid vctl nbias vcc vdd 0 pump
xhi upp upn dnp dnn en vphi vihi vctl nbias vcc vdd 0 pump

* disabled
voff0 offlo 0 1.4
voff1 offhi 0 1.8
xofflo upp upn dnp dnn 0 vpofflo offlo vctl nbias vcc vdd 0 pump
xoffhi upp upn dnp dnn 0 vpoffhi offhi vctl nbias vcc vdd 0 pump
xfloat upp upn dnp dnn 0 vpfloat vifloat vctl nbias vcc vdd 0 pump
.ic v(vifloat)=1.6

.option reltol=1e-4
.control
tran 10p 40n

* pump current into a held vi, positive out of the pump
let ilo = i(vlo)
let imid = i(vmid)
let ihi = i(vhi)
meas tran up_lo avg ilo from=4n to=12n
meas tran up_mid avg imid from=4n to=12n
meas tran up_hi avg ihi from=4n to=12n
meas tran dn_lo avg ilo from=16n to=24n
meas tran dn_mid avg imid from=16n to=24n
meas tran dn_hi avg ihi from=16n to=24n
meas tran idle_mid avg imid from=0.5n to=2n
meas tran both_mid avg imid from=26n to=28n
let icp_up_ua = 1e6*up_mid
let icp_dn_ua = -1e6*dn_mid
let idle_ua = 1e6*idle_mid
let both_ua = 1e6*both_mid
let up_lo_ua = 1e6*up_lo
let up_hi_ua = 1e6*up_hi
let dn_lo_ua = -1e6*dn_lo
let dn_hi_ua = -1e6*dn_hi
let m1 = abs(up_lo + dn_lo)/(up_lo - dn_lo)
let m2 = abs(up_mid + dn_mid)/(up_mid - dn_mid)
let m3 = abs(up_hi + dn_hi)/(up_hi - dn_hi)
let mm = vector(3)
let mm[0] = m1
let mm[1] = m2
let mm[2] = m3
let mismatch_pct = 200*vecmax(mm)
print icp_up_ua icp_dn_ua idle_ua both_ua up_lo_ua up_hi_ua dn_lo_ua dn_hi_ua mismatch_pct

* free node: vi slope on the nominal 30 pF and vp step over Rp
meas tran vi2 find v(via) at=2n
meas tran vi12 find v(via) at=12n
meas tran vi14 find v(via) at=14n
meas tran vi24 find v(via) at=24n
let slope_up_ua = 1e6*30e-12*(vi12 - vi2)/10e-9
let slope_dn_ua = -1e6*30e-12*(vi24 - vi14)/10e-9
meas tran vp_idle find v(vpa) at=1.9n
meas tran vp_up find v(vpa) at=11.9n
meas tran vp_dn find v(vpa) at=23.9n
let vp_step_mv = 1000*(vp_up - vp_idle)
let vp_step_dn_mv = 1000*(vp_dn - vp_idle)
print slope_up_ua slope_dn_ua vp_step_mv vp_step_dn_mv

* disabled: held vi current, and the free node's drift over 10 quiet ns
meas tran off_lo avg i(voff0) from=29n to=39n
meas tran off_hi avg i(voff1) from=29n to=39n
let leak = vector(2)
let leak[0] = abs(off_lo)
let leak[1] = abs(off_hi)
let leak_na = 1e9*vecmax(leak)
meas tran vf10 find v(vifloat) at=29n
meas tran vf20 find v(vifloat) at=39n
let drift_na = 1e9*30e-12*(vf20 - vf10)/10e-9
meas tran vp_off find v(vpofflo) at=20n
let vp_off_mv = 1000*(vp_off - 1.6)
print leak_na drift_na vp_off_mv
.endc
