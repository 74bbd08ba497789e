* cml2cmos in the 2 GHz stage: the real divider and demux12 drive the converters, and each data stream a cmos_demux8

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
vccm vccm 0 {vcc}
vddw vddw 0 {vdd}

* the dynamic nodes float in the operating point, which fails at slow_cold without a shunt
.option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear rshunt=1e12

* 4 GHz clock at follower level, c4p rising at 100p + k*250p; every collector-level source
* hangs from vccm, so it follows that supply while the operating point is searched
vc4p c4bp vccm pulse({-swing} 0 90p 20p 20p 105p 250p)
vc4n c4bn vccm pulse(0 {-swing} 90p 20p 20p 105p 250p)
rc4p c4bp c4b1 100
rc4n c4bn c4b2 100
xqc4p vccm c4b1 c4p 0 npn13G2 Nx=1
xqc4n vccm c4b2 c4n 0 npn13G2 Nx=1
rc4pe c4p 0 2k
rc4ne c4n 0 2k

* 4 Gb/s PRBS5 at collector level, changing 30 ps after each c4p rise as a 4 GHz demux12 output does
vpat pat 0 pwl(0p 0.5 10p 1 1240p 1 1260p 0 1990p 0 2010p 1 2490p 1 2510p 0 2740p 0 2760p 1 3490p 1 3510p 0
+ 3740p 0 3760p 1 3990p 1 4010p 0 4240p 0 4260p 1 4490p 1 4510p 0 5490p 0 5510p 1 5740p 1 5760p 0 6240p 0
+ 6260p 1 6490p 1 6510p 0 6740p 0 6760p 1 7240p 1 7260p 0 7740p 0 7750p 0.5) r=0 td=130p
vlevel_low level_low vccm {-swing}
vlevel_high level_high vccm 0
eap sap level_low pat 0 {swing}
ean san level_high pat 0 {-swing}
rap sap ap 560
ran san an 560

* the 2 GHz stage as in demux_cml: divider on the inverted 4 GHz clock, four demux12
xdiv2 c4n c4p c2p c2n cn cp nbias vccm 0 div2
xa0 ap an c2p c2n dp dn d1p d1n nbias vccm 0 demux12
vstill_p still_p vccm 0
vstill_n still_n vccm {-swing}
xa1 still_p still_n c2p c2n l1a l1b l1c l1d nbias vccm 0 demux12
xb0 still_p still_n c2p c2n l2a l2b l2c l2d nbias vccm 0 demux12
xb1 still_p still_n c2p c2n l3a l3b l3c l3d nbias vccm 0 demux12
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
vhold hold_on 0 pwl(0 1 1p 0)
vhold_div2 hold_div2 vccm -0.3
shold_div2 xdiv2.mp hold_div2 hold_on 0 hold

* converters: both demux12 outputs as data, the divider's collector outputs as the clock in both
* phases, and the clock driver, as in demux_cml
xdata dp dn dout nbias vccd vddd 0 cml2cmos
xdata1 d1p d1n dout1 nbias vccd vddd 0 cml2cmos
xclock cp cn cout nbias vcc vdd 0 cml2cmos
xclockb cn cp coutb nbias vcc vdd 0 cml2cmos
xdrv cout coutb c2g vddw 0 clk_drv

* each stream through the replica of the cmos_demux8 clock buffer, as in demux_cml
xdelay0 dout din0 vddw 0 din_delay
xdelay1 dout1 din1 vddw 0 din_delay

* the cmos side: two branches in transistors, the other six as clock loads
xw0 din0 c2g word q0_0 q0_1 q0_2 q0_3 q0_4 q0_5 q0_6 q0_7 vddw 0 cmos_demux8
xw1 din1 c2g word q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 vddw 0 cmos_demux8
xdiv c2g word logic vddw 0 cmos_clkdiv
xckp ckl c2g vddw vddw sg13_lv_pmos w=1u l=0.13u ng=1 m=6
xckn ckl c2g 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=6
xcwp cwl word vddw vddw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=6
xcwn cwl word 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=6
cckl ckl 0 18f
ccwl cwl 0 15f
cword word 0 20f
clogic logic 0 20f

.control
optran 0 0 0 200p 1u 0
tran 1p 20n 0 4p
rusage trantime
let dd = v(dp)-v(dn)
let dc = v(cp)-v(cn)
let half = v(vdd)[0]/2
let tv = time
let n = length(tv)

* converters
meas tran out_high max v(cout) from=3n to=20n
meas tran out_low min v(cout) from=3n to=20n
meas tran tr1 when v(cout)=$&half rise=1 td=3n
meas tran tf1 when v(cout)=$&half fall=1 td=$&tr1
meas tran tr2 when v(cout)=$&half rise=17 td=3n
let period_ps = (tr2 - tr1)/16*1e12
let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)*16
meas tran tci when dc=0 rise=1 td=3n
meas tran tco when v(cout)=$&half rise=1 td=$&tci
meas tran tcf when dc=0 fall=1 td=3n
meas tran tcof when v(cout)=$&half fall=1 td=$&tcf
let clock_rise_delay_ps = (tco - tci)*1e12
let clock_fall_delay_ps = (tcof - tcf)*1e12
print out_high out_low period_ps duty_pct clock_rise_delay_ps clock_fall_delay_ps
meas tran tdi when dd=0 cross=1 td=3n
meas tran tdo when v(dout)=$&half cross=1 td=$&tdi
let data_delay_ps = (tdo - tdi)*1e12
let i_vcc_ma = -1000*mean(i(vccd))/2
let i_vdd_ma = -1000*mean(i(vddd))/2
print data_delay_ps i_vcc_ma i_vdd_ma

* the word clock net: duty, rise time and delay to the shift register clock inside a cmos_demux8
meas tran gr1 when v(c2g)=$&half rise=1 td=3n
meas tran gf1 when v(c2g)=$&half fall=1 td=$&gr1
meas tran gr2 when v(c2g)=$&half rise=17 td=3n
let c2g_duty_pct = 100*(gf1 - gr1)/(gr2 - gr1)*16
let edge_low = 0.2*v(vdd)[0]
let edge_high = 0.8*v(vdd)[0]
meas tran g20 when v(c2g)=$&edge_low rise=1 td=3n
meas tran g80 when v(c2g)=$&edge_high rise=1 td=$&g20
let c2g_rise_ps = (g80 - g20)*1e12
meas tran ckr when v(xw0.ck)=$&half rise=1 td=$&gr1
meas tran ckf when v(xw0.ck)=$&half fall=1 td=$&ckr
let c2g_to_ck_ps = (ckr - gr1)*1e12
let ck_high_ps = (ckf - ckr)*1e12
print c2g_duty_pct c2g_rise_ps c2g_to_ck_ps ck_high_ps

* first stage of each cmos_demux8: the din crossings nearest each ck rise, and the bit it took
compose pattern values 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1 0 1 1 0 0
let tper = 500p
let edges = 32
let setup_ps = 1e6
let hold_ps = 1e6
let errors = 0
let bits = 0
let clock_missing = 0
let branch = 0
while branch lt 2
  if branch eq 0
    let clock = v(xw0.ck)
    let data = v(din0)
    let stage = v(xw0.s1)
  else
    let clock = v(xw1.ck)
    let data = v(din1)
    let stage = v(xw1.s1)
  end
  let got = vector(edges)*0
  let last_edge = 0
  let t_ck = 3n
  let k = 0
  while k lt edges
    meas tran edge when clock=$&half rise=1 td=$&t_ck
    if edge le last_edge
      let clock_missing = 1
    end
    let lo = mean(tv lt edge - tper)*n
    let hi = mean(tv lt edge + tper)*n
    let tw = tv[lo,hi]
    let s = data[lo,hi]
    let m = length(tw)
    let i = 1
    while i lt m
      if (s[i-1] - half)*(s[i] - half) lt 0
        let d = (tw[i-1] + (half - s[i-1])*(tw[i] - tw[i-1])/(s[i] - s[i-1]) - edge)*1e12
        if d lt 0 and -d lt setup_ps
          let setup_ps = -d
        end
        if d ge 0 and d lt hold_ps
          let hold_ps = d
        end
      end
      let i = i + 1
    end
    let t_read = edge + tper/2
    meas tran level find stage at=$&t_read
    let got[k] = level gt half
    let last_edge = edge
    let t_ck = edge + tper/2
    let k = k + 1
  end

* align to the repeating pattern, two source bits a clock
  let fewest = edges
  let o = 0
  while o lt 31
    let e = 0
    let k = 0
    while k lt edges
      let index = 2*k + o
      let index = index - 31*floor(index/31)
      if got[k] ne pattern[index]
        let e = e + 1
      end
      let k = k + 1
    end
    if e lt fewest
      let fewest = e
    end
    let o = o + 1
  end
  let errors = errors + fewest
  let bits = bits + edges
  let branch = branch + 1
end
if clock_missing gt 0
  let errors = bits
end
let setup_ui = setup_ps*1e-12/tper
let hold_ui = hold_ps*1e-12/tper
print errors bits clock_missing setup_ps hold_ps setup_ui hold_ui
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
