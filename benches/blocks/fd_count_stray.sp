* fd_count_stray: each fine count started from one of the eight codes off the counting cycle
.option reltol=1e-3
.param ui=62.5p t0=1n

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibias vcc nbias 100u
xmbias nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
vrst cnt_rst 0 0
ven coarse_en 0 0

* coarse counts stopped, they are not checked here
* 10 events at collector level through 1 kohm into each copy, one every 8 UI, dn 1 UI after up.
* the fine count misses steps at one event every 3 UI (see the note), so this rate isolates the correction
vupp supp 0 pulse({vcc-0.3} {vcc} {t0} 10p 10p 52.5p {8*ui} 10)
vupn supn 0 pulse({vcc} {vcc-0.3} {t0} 10p 10p 52.5p {8*ui} 10)
vdnp sdnp 0 pulse({vcc-0.3} {vcc} {t0+ui} 10p 10p 52.5p {8*ui} 10)
vdnn sdnn 0 pulse({vcc} {vcc-0.3} {t0+ui} 10p 10p 52.5p {8*ui} 10)

* four copies, so the eight fine counts hold the eight stray codes
r1upp supp s1_upp 1k
r1upn supn s1_upn 1k
r1dnp sdnp s1_dnp 1k
r1dnn sdnn s1_dnn 1k
xs1 s1_upp s1_upn s1_dnp s1_dnn coarse_en cnt_rst s1_uc0 s1_uc1 s1_uc2 s1_uc3 s1_dc0 s1_dc1 s1_dc2 s1_dc3
+ s1_uf0 s1_uf1 s1_uf2 s1_uf3 s1_df0 s1_df1 s1_df2 s1_df3 nbias vcc vdd 0 fd_count
r2upp supp s2_upp 1k
r2upn supn s2_upn 1k
r2dnp sdnp s2_dnp 1k
r2dnn sdnn s2_dnn 1k
xs2 s2_upp s2_upn s2_dnp s2_dnn coarse_en cnt_rst s2_uc0 s2_uc1 s2_uc2 s2_uc3 s2_dc0 s2_dc1 s2_dc2 s2_dc3
+ s2_uf0 s2_uf1 s2_uf2 s2_uf3 s2_df0 s2_df1 s2_df2 s2_df3 nbias vcc vdd 0 fd_count
r3upp supp s3_upp 1k
r3upn supn s3_upn 1k
r3dnp sdnp s3_dnp 1k
r3dnn sdnn s3_dnn 1k
xs3 s3_upp s3_upn s3_dnp s3_dnn coarse_en cnt_rst s3_uc0 s3_uc1 s3_uc2 s3_uc3 s3_dc0 s3_dc1 s3_dc2 s3_dc3
+ s3_uf0 s3_uf1 s3_uf2 s3_uf3 s3_df0 s3_df1 s3_df2 s3_df3 nbias vcc vdd 0 fd_count
r4upp supp s4_upp 1k
r4upn supn s4_upn 1k
r4dnp sdnp s4_dnp 1k
r4dnn sdnn s4_dnn 1k
xs4 s4_upp s4_upn s4_dnp s4_dnn coarse_en cnt_rst s4_uc0 s4_uc1 s4_uc2 s4_uc3 s4_dc0 s4_dc1 s4_dc2 s4_dc3
+ s4_uf0 s4_uf1 s4_uf2 s4_uf3 s4_df0 s4_df1 s4_df2 s4_df3 nbias vcc vdd 0 fd_count

* start codes, q0 first: s1 up 0010, s1 dn 0100, s2 up 0101, s2 dn 0110,
* s3 up 1001, s3 dn 1010, s4 up 1011, s4 dn 1101; both latches of a bit hold its inverse
.ic v(xs1.xup.x2.x0.ya)=1.2 v(xs1.xup.x2.x0.yb)=1.2 v(xs1.xup.x2.x1.ya)=1.2 v(xs1.xup.x2.x1.yb)=1.2
+ v(xs1.xup.x2.x2.ya)=0 v(xs1.xup.x2.x2.yb)=0 v(xs1.xup.x2.x3.ya)=1.2 v(xs1.xup.x2.x3.yb)=1.2
.ic v(xs1.xdn.x2.x0.ya)=1.2 v(xs1.xdn.x2.x0.yb)=1.2 v(xs1.xdn.x2.x1.ya)=0 v(xs1.xdn.x2.x1.yb)=0
+ v(xs1.xdn.x2.x2.ya)=1.2 v(xs1.xdn.x2.x2.yb)=1.2 v(xs1.xdn.x2.x3.ya)=1.2 v(xs1.xdn.x2.x3.yb)=1.2
.ic v(xs2.xup.x2.x0.ya)=1.2 v(xs2.xup.x2.x0.yb)=1.2 v(xs2.xup.x2.x1.ya)=0 v(xs2.xup.x2.x1.yb)=0
+ v(xs2.xup.x2.x2.ya)=1.2 v(xs2.xup.x2.x2.yb)=1.2 v(xs2.xup.x2.x3.ya)=0 v(xs2.xup.x2.x3.yb)=0
.ic v(xs2.xdn.x2.x0.ya)=1.2 v(xs2.xdn.x2.x0.yb)=1.2 v(xs2.xdn.x2.x1.ya)=0 v(xs2.xdn.x2.x1.yb)=0
+ v(xs2.xdn.x2.x2.ya)=0 v(xs2.xdn.x2.x2.yb)=0 v(xs2.xdn.x2.x3.ya)=1.2 v(xs2.xdn.x2.x3.yb)=1.2
.ic v(xs3.xup.x2.x0.ya)=0 v(xs3.xup.x2.x0.yb)=0 v(xs3.xup.x2.x1.ya)=1.2 v(xs3.xup.x2.x1.yb)=1.2
+ v(xs3.xup.x2.x2.ya)=1.2 v(xs3.xup.x2.x2.yb)=1.2 v(xs3.xup.x2.x3.ya)=0 v(xs3.xup.x2.x3.yb)=0
.ic v(xs3.xdn.x2.x0.ya)=0 v(xs3.xdn.x2.x0.yb)=0 v(xs3.xdn.x2.x1.ya)=1.2 v(xs3.xdn.x2.x1.yb)=1.2
+ v(xs3.xdn.x2.x2.ya)=0 v(xs3.xdn.x2.x2.yb)=0 v(xs3.xdn.x2.x3.ya)=1.2 v(xs3.xdn.x2.x3.yb)=1.2
.ic v(xs4.xup.x2.x0.ya)=0 v(xs4.xup.x2.x0.yb)=0 v(xs4.xup.x2.x1.ya)=1.2 v(xs4.xup.x2.x1.yb)=1.2
+ v(xs4.xup.x2.x2.ya)=0 v(xs4.xup.x2.x2.yb)=0 v(xs4.xup.x2.x3.ya)=0 v(xs4.xup.x2.x3.yb)=0
.ic v(xs4.xdn.x2.x0.ya)=0 v(xs4.xdn.x2.x0.yb)=0 v(xs4.xdn.x2.x1.ya)=0 v(xs4.xdn.x2.x1.yb)=0
+ v(xs4.xdn.x2.x2.ya)=1.2 v(xs4.xdn.x2.x2.yb)=1.2 v(xs4.xdn.x2.x3.ya)=0 v(xs4.xdn.x2.x3.yb)=0

* every CML toggle starts resolved, because a balanced toggle at the operating point
* would give its converter an edge at the start and step the count before the first event
.ic v(xs1.xup.ocp)=2.3 v(xs1.xup.ocn)=2.1 v(xs1.xup.mp)=2.1 v(xs1.xup.mn)=2.3
.ic v(xs1.xdn.ocp)=2.3 v(xs1.xdn.ocn)=2.1 v(xs1.xdn.mp)=2.1 v(xs1.xdn.mn)=2.3
.ic v(xs2.xup.ocp)=2.3 v(xs2.xup.ocn)=2.1 v(xs2.xup.mp)=2.1 v(xs2.xup.mn)=2.3
.ic v(xs2.xdn.ocp)=2.3 v(xs2.xdn.ocn)=2.1 v(xs2.xdn.mp)=2.1 v(xs2.xdn.mn)=2.3
.ic v(xs3.xup.ocp)=2.3 v(xs3.xup.ocn)=2.1 v(xs3.xup.mp)=2.1 v(xs3.xup.mn)=2.3
.ic v(xs3.xdn.ocp)=2.3 v(xs3.xdn.ocn)=2.1 v(xs3.xdn.mp)=2.1 v(xs3.xdn.mn)=2.3
.ic v(xs4.xup.ocp)=2.3 v(xs4.xup.ocn)=2.1 v(xs4.xup.mp)=2.1 v(xs4.xup.mn)=2.3
.ic v(xs4.xdn.ocp)=2.3 v(xs4.xdn.ocn)=2.1 v(xs4.xdn.mp)=2.1 v(xs4.xdn.mn)=2.3

.control
set noaskquit
* 10 events and a quiet tail of 32 UI
let ui = 62.5e-12
let t0 = 1e-9
let nev = 10
tran 1p 8.2n 0 2p
rusage time tranpoints
let half = v(vdd)[0]/2
set half = "$&half"
let mid = v(vcc)[0] - 0.15
meas tran lat_up trig v(s1_upp) val=$&mid rise=1 targ v(s1_uf3) val=$&half rise=1
meas tran lat_dn trig v(s1_dnp) val=$&mid rise=1 targ v(s1_df0) val=$&half rise=1
let latency_up_ps = lat_up*1e12
let latency_dn_ps = lat_dn*1e12
echo "latency_up_ps = $&latency_up_ps"
echo "latency_dn_ps = $&latency_dn_ps"
* each direction is sampled half an event gap away from its own updates
* and the first sample comes before the first update
let x = lat_up/ui + 4
let phase = x - 8*floor(x/8)
if phase gt lat_up/ui
  let phase = phase - 8
end
set phase_uf = "$&phase"
let x = lat_dn/ui + 4
let phase = x - 8*floor(x/8)
if phase gt lat_dn/ui
  let phase = phase - 8
end
let phase = phase + 1
set phase_df = "$&phase"
write fd_count_stray.raw v(s1_uf0) v(s1_uf1) v(s1_uf2) v(s1_uf3) v(s1_df0) v(s1_df1) v(s1_df2) v(s1_df3) v(s2_uf0) v(s2_uf1) v(s2_uf2) v(s2_uf3) v(s2_df0) v(s2_df1) v(s2_df2) v(s2_df3) v(s3_uf0) v(s3_uf1) v(s3_uf2) v(s3_uf3) v(s3_df0) v(s3_df1) v(s3_df2) v(s3_df3) v(s4_uf0) v(s4_uf1) v(s4_uf2) v(s4_uf3) v(s4_df0) v(s4_df1) v(s4_df2) v(s4_df3)
linearize v(s1_uf0) v(s1_uf1) v(s1_uf2) v(s1_uf3) v(s1_df0) v(s1_df1) v(s1_df2) v(s1_df3) v(s2_uf0) v(s2_uf1) v(s2_uf2) v(s2_uf3) v(s2_df0) v(s2_df1) v(s2_df2) v(s2_df3) v(s3_uf0) v(s3_uf1) v(s3_uf2) v(s3_uf3) v(s3_df0) v(s3_df1) v(s3_df2) v(s3_df3) v(s4_uf0) v(s4_uf1) v(s4_uf2) v(s4_uf3) v(s4_df0) v(s4_df1) v(s4_df2) v(s4_df3)

* johnson index 0 to 7, q0 first; 8 or more marks a code off the cycle.
* one sample an event gap; a count returns after as many code changes as events it
* took to reach the cycle, and must then step by one a sample
let ui = 62.5e-12
let t0 = 1e-9
let nev = 10
let gap = 8
let step = 1p
let bad = 0
let worst = 0
set phase = "$phase_uf"
let counted = 0
foreach count s1_uf s2_uf s3_uf s4_uf s1_df s2_df s3_df s4_df
  if counted eq 4
    set phase = "$phase_df"
  end
  let counted = counted + 1
  let b0 = v({$count}0) gt $half
  let b1 = v({$count}1) gt $half
  let b2 = v({$count}2) gt $half
  let b3 = v({$count}3) gt $half
  let ones = b0 + b1 + b2 + b3
  let changes = abs(b0 - b1) + abs(b1 - b2) + abs(b2 - b3)
  let code = b0*(8 - ones) + (1 - b0)*ones + 8*(changes gt 1)
  let start = 8*b0[0] + 4*b1[0] + 2*b2[0] + b3[0]
  let back = -1
  let moves = 0
  let k = 0
  while k < nev + 1
    let ts = t0 + (gap*k + $phase)*ui
    if k eq nev
      let ts = t0 + (gap*nev + 32)*ui
    end
    let n = floor(ts/step + 0.5)
    let now = code[n]
    if k eq 0
      if now lt 8
        let bad = bad + 1
        echo "$count starts on the cycle"
      end
    else
      if back ge 0
        if ((now - (last + 1)) % 8 ne 0) and ((k lt nev) or (now ne last))
          let bad = bad + 1
          echo "$count moved from $&last to $&now at event $&k after its return"
        end
      else
        if now ne last
          let moves = moves + 1
        end
        if now lt 8
          let back = moves
        end
      end
    end
    let last = now
    let k = k + 1
  end
  if back lt 0
    let bad = bad + 1
    let back = 99
  end
  if back gt worst
    let worst = back
  end
  echo "{$count}_start_bits = $&start"
  echo "{$count}_events_to_cycle = $&back"
end
echo "stray_bad = $&bad"
echo "stray_worst_events = $&worst"
.endc
