* cml2cmos with 2 Gb/s data and the 2 GHz clock, each into one cmos_demux8 input

.param swing=0.28

* bias: 0.3 V over an rppd, so tails track the load sheet resistance
vref rref 0 dc 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 dc 0
fbias 0 nbias vsense 1
xmbias nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccd vccd 0 {vcc}
vddd vddd 0 {vdd}

* collector-level sources behind a CML load resistance
vdp dsp 0 pwl(0p {vcc} 1190p {vcc} 1210p {vcc-swing} 3190p {vcc-swing} 3210p {vcc} 3690p {vcc} 3710p {vcc-swing} 4190p {vcc-swing} 4210p {vcc} 4690p {vcc} 4710p {vcc-swing} 6190p {vcc-swing} 6210p {vcc} 8190p {vcc} 8210p {vcc-swing} 9190p {vcc-swing} 9210p {vcc} 9690p {vcc} 9710p {vcc-swing})
vdn dsn 0 pwl(0p {vcc-swing} 1190p {vcc-swing} 1210p {vcc} 3190p {vcc} 3210p {vcc-swing} 3690p {vcc-swing} 3710p {vcc} 4190p {vcc} 4210p {vcc-swing} 4690p {vcc-swing} 4710p {vcc} 6190p {vcc} 6210p {vcc-swing} 8190p {vcc-swing} 8210p {vcc} 9190p {vcc} 9210p {vcc-swing} 9690p {vcc-swing} 9710p {vcc})
rdp dsp dp 560
rdn dsn dn 560
vcp csp 0 pulse({vcc-swing} {vcc} 190p 20p 20p 230p 500p)
vcn csn 0 pulse({vcc} {vcc-swing} 190p 20p 20p 230p 500p)
rcp csp cp 560
rcn csn cn 560

xdata dp dn dout nbias vccd vddd 0 cml2cmos
xclock cp cn cout nbias vcc vdd 0 cml2cmos

* one cmos_demux8 input: 5 fF of gate and 5 fF of wire
cdout dout 0 10f
ccout cout 0 10f

.option reltol=1e-3

.control
tran 0.5p 7n
let dd = v(dp)-v(dn)
let dc = v(cp)-v(cn)
let half = v(vdd)[0]/2
meas tran out_high max v(cout) from=2n to=7n
meas tran out_low min v(cout) from=2n to=7n
meas tran tr1 when v(cout)=$&half rise=4
meas tran tf1 when v(cout)=$&half fall=4
meas tran tr2 when v(cout)=$&half rise=8
let period_ps = (tr2 - tr1)/4*1e12
let duty_pct = 100*((tf1 - tr1)/(tr2 - tr1)*4)
let duty_pct = duty_pct - 100*floor(duty_pct/100)
meas tran tci when dc=0 rise=4
meas tran tco when v(cout)=$&half rise=1 td=$&tci
meas tran tcf when dc=0 fall=4
meas tran tcof when v(cout)=$&half fall=1 td=$&tcf
let clock_rise_delay_ps = (tco - tci)*1e12
let clock_fall_delay_ps = (tcof - tcf)*1e12
print out_high out_low period_ps duty_pct clock_rise_delay_ps clock_fall_delay_ps
meas tran tdi when dd=0 cross=3
meas tran tdo when v(dout)=$&half cross=1 td=$&tdi
let data_delay_ps = (tdo - tdi)*1e12
let i_vcc_ma = -1000*mean(i(vccd))
let i_vdd_ma = -1000*mean(i(vddd))
print data_delay_ps i_vcc_ma i_vdd_ma

* data out against the pattern, sampled late in each bit
compose bits values 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
let errors = 0
let n = 1
while n <= 12
  let ts = 200p + 500p*n + 450p
  meas tran s find v(dout) at=$&ts
  let w = bits[$&n]
  let errors = errors + ((s gt half) ne (w gt 0.5))
  let n = n + 1
end
let checked = 12
print errors checked

* device rules at the operating point and their peaks while switching
let vce_max_v = -10
let vce_peak_v = -10
let t = v(vcc)-v(xclock.en)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(vcc)-v(xclock.ep)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(vccd)-v(xdata.en)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(vccd)-v(xdata.ep)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let vbc_max_v = -10
let vbc_peak_v = -10
let t = v(cn)-v(vcc)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(cp)-v(vcc)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(dn)-v(vccd)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(dp)-v(vccd)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let mos_max_v = -10
let mos_peak_v = -10
let t = abs(v(cout)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(cout)-v(vdd))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(cout)-v(xclock.ob))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(dout)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(dout)-v(vddd))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(dout)-v(xdata.ob))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(nbias)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.cs)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.cs)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.gn)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.gn)-v(xclock.cs))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.gp)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.gp)-v(xclock.cs))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.o1)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.o1)-v(vdd))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.o1)-v(xclock.cs))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.o1)-v(xclock.gp))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.o2)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.o2)-v(vdd))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.o2)-v(xclock.cs))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.o2)-v(xclock.gn))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.o2)-v(xclock.o1))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.ob)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.ob)-v(vdd))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xclock.ob)-v(xclock.o2))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.cs)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.cs)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.gn)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.gn)-v(xdata.cs))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.gp)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.gp)-v(xdata.cs))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.o1)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.o1)-v(vddd))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.o1)-v(xdata.cs))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.o1)-v(xdata.gp))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.o2)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.o2)-v(vddd))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.o2)-v(xdata.cs))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.o2)-v(xdata.gn))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.o2)-v(xdata.o1))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.ob)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.ob)-v(vddd))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(xdata.ob)-v(xdata.o2))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
print vce_max_v vbc_max_v mos_max_v vce_peak_v vbc_peak_v mos_peak_v

* power-up: vdd still off, then the bias still off
let vdd_now = v(vdd)[0]
set vdd_nominal = "$&vdd_now"
alter vdd dc=0
alter vddd dc=0
op
let vce_novdd_v = -10
let vce_novdd_pk = -10
let t = v(vcc)-v(xclock.en)
let vce_novdd_v = (vce_novdd_v + t + abs(vce_novdd_v - t))/2
let vce_novdd_pk = (vce_novdd_pk + t + abs(vce_novdd_pk - t))/2
let t = v(vcc)-v(xclock.ep)
let vce_novdd_v = (vce_novdd_v + t + abs(vce_novdd_v - t))/2
let vce_novdd_pk = (vce_novdd_pk + t + abs(vce_novdd_pk - t))/2
let t = v(vccd)-v(xdata.en)
let vce_novdd_v = (vce_novdd_v + t + abs(vce_novdd_v - t))/2
let vce_novdd_pk = (vce_novdd_pk + t + abs(vce_novdd_pk - t))/2
let t = v(vccd)-v(xdata.ep)
let vce_novdd_v = (vce_novdd_v + t + abs(vce_novdd_v - t))/2
let vce_novdd_pk = (vce_novdd_pk + t + abs(vce_novdd_pk - t))/2
let vbc_novdd_v = -10
let vbc_novdd_pk = -10
let t = v(cn)-v(vcc)
let vbc_novdd_v = (vbc_novdd_v + t + abs(vbc_novdd_v - t))/2
let vbc_novdd_pk = (vbc_novdd_pk + t + abs(vbc_novdd_pk - t))/2
let t = v(cp)-v(vcc)
let vbc_novdd_v = (vbc_novdd_v + t + abs(vbc_novdd_v - t))/2
let vbc_novdd_pk = (vbc_novdd_pk + t + abs(vbc_novdd_pk - t))/2
let t = v(dn)-v(vccd)
let vbc_novdd_v = (vbc_novdd_v + t + abs(vbc_novdd_v - t))/2
let vbc_novdd_pk = (vbc_novdd_pk + t + abs(vbc_novdd_pk - t))/2
let t = v(dp)-v(vccd)
let vbc_novdd_v = (vbc_novdd_v + t + abs(vbc_novdd_v - t))/2
let vbc_novdd_pk = (vbc_novdd_pk + t + abs(vbc_novdd_pk - t))/2
let mos_novdd_v = -10
let mos_novdd_pk = -10
let t = abs(v(cout)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(cout)-v(vdd))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(cout)-v(xclock.ob))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(dout)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(dout)-v(vddd))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(dout)-v(xdata.ob))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(nbias)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.cs)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.cs)-v(nbias))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.gn)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.gn)-v(xclock.cs))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.gp)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.gp)-v(xclock.cs))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.o1)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.o1)-v(vdd))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.o1)-v(xclock.cs))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.o1)-v(xclock.gp))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.o2)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.o2)-v(vdd))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.o2)-v(xclock.cs))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.o2)-v(xclock.gn))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.o2)-v(xclock.o1))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.ob)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.ob)-v(vdd))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xclock.ob)-v(xclock.o2))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.cs)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.cs)-v(nbias))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.gn)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.gn)-v(xdata.cs))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.gp)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.gp)-v(xdata.cs))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.o1)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.o1)-v(vddd))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.o1)-v(xdata.cs))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.o1)-v(xdata.gp))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.o2)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.o2)-v(vddd))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.o2)-v(xdata.cs))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.o2)-v(xdata.gn))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.o2)-v(xdata.o1))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.ob)-0)
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.ob)-v(vddd))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let t = abs(v(xdata.ob)-v(xdata.o2))
let mos_novdd_v = (mos_novdd_v + t + abs(mos_novdd_v - t))/2
let mos_novdd_pk = (mos_novdd_pk + t + abs(mos_novdd_pk - t))/2
let mos_vdd_off_v = mos_novdd_v
print mos_vdd_off_v
alter vdd dc=$vdd_nominal
alter vddd dc=$vdd_nominal
alter vref dc=0
op
let vce_nobias_v = -10
let vce_nobias_pk = -10
let t = v(vcc)-v(xclock.en)
let vce_nobias_v = (vce_nobias_v + t + abs(vce_nobias_v - t))/2
let vce_nobias_pk = (vce_nobias_pk + t + abs(vce_nobias_pk - t))/2
let t = v(vcc)-v(xclock.ep)
let vce_nobias_v = (vce_nobias_v + t + abs(vce_nobias_v - t))/2
let vce_nobias_pk = (vce_nobias_pk + t + abs(vce_nobias_pk - t))/2
let t = v(vccd)-v(xdata.en)
let vce_nobias_v = (vce_nobias_v + t + abs(vce_nobias_v - t))/2
let vce_nobias_pk = (vce_nobias_pk + t + abs(vce_nobias_pk - t))/2
let t = v(vccd)-v(xdata.ep)
let vce_nobias_v = (vce_nobias_v + t + abs(vce_nobias_v - t))/2
let vce_nobias_pk = (vce_nobias_pk + t + abs(vce_nobias_pk - t))/2
let vbc_nobias_v = -10
let vbc_nobias_pk = -10
let t = v(cn)-v(vcc)
let vbc_nobias_v = (vbc_nobias_v + t + abs(vbc_nobias_v - t))/2
let vbc_nobias_pk = (vbc_nobias_pk + t + abs(vbc_nobias_pk - t))/2
let t = v(cp)-v(vcc)
let vbc_nobias_v = (vbc_nobias_v + t + abs(vbc_nobias_v - t))/2
let vbc_nobias_pk = (vbc_nobias_pk + t + abs(vbc_nobias_pk - t))/2
let t = v(dn)-v(vccd)
let vbc_nobias_v = (vbc_nobias_v + t + abs(vbc_nobias_v - t))/2
let vbc_nobias_pk = (vbc_nobias_pk + t + abs(vbc_nobias_pk - t))/2
let t = v(dp)-v(vccd)
let vbc_nobias_v = (vbc_nobias_v + t + abs(vbc_nobias_v - t))/2
let vbc_nobias_pk = (vbc_nobias_pk + t + abs(vbc_nobias_pk - t))/2
let mos_nobias_v = -10
let mos_nobias_pk = -10
let t = abs(v(cout)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(cout)-v(vdd))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(cout)-v(xclock.ob))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(dout)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(dout)-v(vddd))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(dout)-v(xdata.ob))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(nbias)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.cs)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.cs)-v(nbias))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.gn)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.gn)-v(xclock.cs))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.gp)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.gp)-v(xclock.cs))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.o1)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.o1)-v(vdd))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.o1)-v(xclock.cs))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.o1)-v(xclock.gp))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.o2)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.o2)-v(vdd))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.o2)-v(xclock.cs))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.o2)-v(xclock.gn))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.o2)-v(xclock.o1))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.ob)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.ob)-v(vdd))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xclock.ob)-v(xclock.o2))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.cs)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.cs)-v(nbias))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.gn)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.gn)-v(xdata.cs))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.gp)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.gp)-v(xdata.cs))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.o1)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.o1)-v(vddd))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.o1)-v(xdata.cs))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.o1)-v(xdata.gp))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.o2)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.o2)-v(vddd))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.o2)-v(xdata.cs))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.o2)-v(xdata.gn))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.o2)-v(xdata.o1))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.ob)-0)
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.ob)-v(vddd))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let t = abs(v(xdata.ob)-v(xdata.o2))
let mos_nobias_v = (mos_nobias_v + t + abs(mos_nobias_v - t))/2
let mos_nobias_pk = (mos_nobias_pk + t + abs(mos_nobias_pk - t))/2
let mos_bias_off_v = mos_nobias_v
print mos_bias_off_v
.endc
