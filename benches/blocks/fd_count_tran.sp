* fd_count_tran: counts at the fastest event rate, one event every 3 UI on up and on dn
.option reltol=1e-3
.param ui=62.5p t0=1n noff=85

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccm vcc vcc_dut 0
vddm vdd vdd_dut 0
ibias vcc nbias 100u
xmbias nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* 131 events at collector level through the detector's 1 kohm loads, 1 UI wide, dn 1 UI after up
vupp supp 0 pulse({vcc-0.3} {vcc} {t0} 10p 10p 52.5p {3*ui} 131)
vupn supn 0 pulse({vcc} {vcc-0.3} {t0} 10p 10p 52.5p {3*ui} 131)
vdnp sdnp 0 pulse({vcc-0.3} {vcc} {t0+ui} 10p 10p 52.5p {3*ui} 131)
vdnn sdnn 0 pulse({vcc} {vcc-0.3} {t0+ui} 10p 10p 52.5p {3*ui} 131)
rupp supp upp 1k
rupn supn upn 1k
rdnp sdnp dnp 1k
rdnn sdnn dnn 1k

* fd_pump input followers on every event line
xqlupp vcc upp lupp 0 npn13G2 Nx=1
xrlupp lupp lupp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmlupp lupp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqlupn vcc upn lupn 0 npn13G2 Nx=1
xrlupn lupn lupn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmlupn lupn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqldnp vcc dnp ldnp 0 npn13G2 Nx=1
xrldnp ldnp ldnp_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmldnp ldnp_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xqldnn vcc dnn ldnn 0 npn13G2 Nx=1
xrldnn ldnn ldnn_r 0 rppd w=1e-6 l=19.18e-6 m=1 b=0
xmldnn ldnn_r nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* reset released before the first event, coarse prescaler stopped after noff events
vrst cnt_rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
ven coarse_en 0 pwl(0 {vdd} {t0+(3*noff-1)*ui} {vdd} {t0+(3*noff-1)*ui+20p} 0)

xdut upp upn dnp dnn coarse_en cnt_rst up_c0 up_c1 up_c2 up_c3 dn_c0 dn_c1 dn_c2 dn_c3
+ up_f0 up_f1 up_f2 up_f3 dn_f0 dn_f1 dn_f2 dn_f3 nbias vcc_dut vdd_dut 0 fd_count

* output loads, one synchroniser flop input each
cl0 up_c0 0 3f
cl1 up_c1 0 3f
cl2 up_c2 0 3f
cl3 up_c3 0 3f
cl4 dn_c0 0 3f
cl5 dn_c1 0 3f
cl6 dn_c2 0 3f
cl7 dn_c3 0 3f
cl8 up_f0 0 3f
cl9 up_f1 0 3f
cl10 up_f2 0 3f
cl11 up_f3 0 3f
cl12 dn_f0 0 3f
cl13 dn_f1 0 3f
cl14 dn_f2 0 3f
cl15 dn_f3 0 3f

.control
set noaskquit
* 131 events and a quiet tail of 32 UI
let ui = 62.5e-12
let t0 = 1e-9
let nev = 131
let noff = 85
tran 1p 27.6n 0 2p
rusage time tranpoints
write fd_count_tran.raw v(upp) v(dnp) v(up_c0) v(up_c1) v(up_c2) v(up_c3) v(dn_c0) v(dn_c1) v(dn_c2) v(dn_c3) v(up_f0) v(up_f1) v(up_f2) v(up_f3) v(dn_f0) v(dn_f1) v(dn_f2) v(dn_f3)
let tend = t0 + 3*noff*ui
let mid = v(vcc)[0] - 0.15
let half = v(vdd)[0]/2
set half = "$&half"
meas tran icc avg i(vccm) from=1n to=$&tend
meas tran idd avg i(vddm) from=1n to=$&tend
meas tran lat_up trig v(upp) val=$&mid rise=1 targ v(up_f3) val=$&half rise=1
meas tran lat_dn trig v(dnp) val=$&mid rise=1 targ v(dn_f3) val=$&half rise=1
let vcc_ma = 1000*icc
let vdd_ma = 1000*idd
let supply_ma = vcc_ma + vdd_ma
let latency_up_ps = lat_up*1e12
let latency_dn_ps = lat_dn*1e12
* each direction is sampled half an event gap away from its own fine updates
* and the first sample comes before the first update
let x = lat_up/ui + 1.5
let phase = x - 3*floor(x/3)
if phase gt lat_up/ui
  let phase = phase - 3
end
set phase_up = "$&phase"
let x = lat_dn/ui + 1.5
let phase = x - 3*floor(x/3)
if phase gt lat_dn/ui
  let phase = phase - 3
end
set phase_dn = "$&phase"
echo "supply_ma = $&supply_ma"
echo "vcc_ma = $&vcc_ma"
echo "vdd_ma = $&vdd_ma"
echo "latency_up_ps = $&latency_up_ps"
echo "latency_dn_ps = $&latency_dn_ps"
linearize v(up_c0) v(up_c1) v(up_c2) v(up_c3) v(dn_c0) v(dn_c1) v(dn_c2) v(dn_c3) v(up_f0) v(up_f1) v(up_f2) v(up_f3) v(dn_f0) v(dn_f1) v(dn_f2) v(dn_f3)

* johnson index 0 to 7, q0 first; 8 or more marks a code off the cycle
foreach count up_c dn_c up_f dn_f
  let b0 = v({$count}0) gt $half
  let b1 = v({$count}1) gt $half
  let b2 = v({$count}2) gt $half
  let b3 = v({$count}3) gt $half
  let ones = b0 + b1 + b2 + b3
  let changes = abs(b0 - b1) + abs(b1 - b2) + abs(b2 - b3)
  let {$count}_i = b0*(8 - ones) + (1 - b0)*ones + 8*(changes gt 1)
end

* one sample an event gap and one after the quiet tail. a count may lag the events by
* a few samples, but once it moves it must step by one a sample, and the fine counts
* must end at nev mod 8 from the reset code
let ui = 62.5e-12
let t0 = 1e-9
let nev = 131
let noff = 85
let step = 1p
let fine_bad = 0
let coarse_bad = 0
let coarse_steps = 0
let up_moved = 0
let dn_moved = 0
let up_last_step = -1
let dn_last_step = -1
let k = 0
while k < nev + 1
  let ts = t0 + (3*k + $phase_up)*ui
  if k eq nev
    let ts = t0 + (3*nev + 31)*ui
  end
  let n = floor(ts/step + 0.5)
  let uf = up_f_i[n]
  let uc = up_c_i[n]
  let ts = t0 + (3*k + 1 + $phase_dn)*ui
  if k eq nev
    let ts = t0 + (3*nev + 32)*ui
  end
  let n = floor(ts/step + 0.5)
  let df = dn_f_i[n]
  let dc = dn_c_i[n]
  if (uf ge 8) or (df ge 8) or (uc ge 8) or (dc ge 8)
    let fine_bad = fine_bad + 1
    echo "off-cycle code before event $&k: up_f $&uf dn_f $&df up_c $&uc dn_c $&dc"
  end
  if k eq 0
    if (uf ne 0) or (df ne 0) or (uc ne 0) or (dc ne 0)
      let fine_bad = fine_bad + 1
      echo "counts not at 0000 after reset: up_f $&uf dn_f $&df up_c $&uc dn_c $&dc"
    end
  else
    if ((uf ne ufp) or (up_moved gt 0)) and (k lt nev)
      let up_moved = 1
      if (uf - (ufp + 1)) % 8 ne 0
        let fine_bad = fine_bad + 1
        echo "up fine moved from $&ufp to $&uf at event $&k"
      end
    end
    if ((df ne dfp) or (dn_moved gt 0)) and (k lt nev)
      let dn_moved = 1
      if (df - (dfp + 1)) % 8 ne 0
        let fine_bad = fine_bad + 1
        echo "dn fine moved from $&dfp to $&df at event $&k"
      end
    end
    if uc ne ucp
      if ((uc - (ucp + 1)) % 8 ne 0) or (k gt noff + 8)
        let coarse_bad = coarse_bad + 1
        echo "up coarse moved from $&ucp to $&uc at event $&k"
      end
      if up_last_step ge 0
        if k - up_last_step ne 32
          let coarse_bad = coarse_bad + 1
          echo "up coarse stepped $&k events after the last step"
        end
      end
      let up_last_step = k
      let coarse_steps = coarse_steps + 1
      echo "up coarse step at event $&k"
    end
    if dc ne dcp
      if ((dc - (dcp + 1)) % 8 ne 0) or (k gt noff + 8)
        let coarse_bad = coarse_bad + 1
        echo "dn coarse moved from $&dcp to $&dc at event $&k"
      end
      if dn_last_step ge 0
        if k - dn_last_step ne 32
          let coarse_bad = coarse_bad + 1
          echo "dn coarse stepped $&k events after the last step"
        end
      end
      let dn_last_step = k
      let coarse_steps = coarse_steps + 1
      echo "dn coarse step at event $&k"
    end
  end
  let ufp = uf
  let dfp = df
  let ucp = uc
  let dcp = dc
  let k = k + 1
end
if (ufp ne nev % 8) or (dfp ne nev % 8)
  let fine_bad = fine_bad + 1
  echo "fine counts end at $&ufp and $&dfp after $&nev events"
end
echo "fine_bad = $&fine_bad"
echo "coarse_bad = $&coarse_bad"
echo "coarse_steps = $&coarse_steps"
echo "up_fine_final = $&ufp"
echo "dn_fine_final = $&dfp"
.endc
