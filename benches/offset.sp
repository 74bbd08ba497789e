* data sampler input offset, bisection on a dc differential input

.param vin=0 prior=0

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias nbias vctl vcc vdd 0 bias

* data at collector level through the ctle's load resistance; the first sample
* (60 ps) takes the prior bit, then the input moves to vin before the master
* tracks again, and the second sample (185 ps) is the decision
vdp dp_s 0 pwl(0 {vcc - 0.15 + prior/2} 80p {vcc - 0.15 + prior/2} 100p {vcc - 0.15 + vin/2})
vdn dn_s 0 pwl(0 {vcc - 0.15 - prior/2} 80p {vcc - 0.15 - prior/2} 100p {vcc - 0.15 - vin/2})
rdp dp_s dp 50
rdn dn_s dn 50

* 8 GHz clock at follower level, 20 ps edges through 50 ohm, rising crossings at 60 ps + k*125 ps
vckcm ckcm 0 {vcc - 1.0}
vckp ckp_s ckcm pulse(-0.15 0.15 50p 20p 20p 42.5p 125p)
vckn ckn_s ckcm pulse(0.15 -0.15 50p 20p 20p 42.5p 125p)
rckp ckp_s clkp 50
rckn ckn_s clkn 50

xdut dp dn clkp clkn qp qn nbias vcc 0 sampler

* start guess only: without it some mismatch samples find no operating point,
* the holding slave and the bias loop together defeat gmin and source stepping
.nodeset v(nbias)=0.565 v(qp)={vcc} v(qn)={vcc - 0.26}

* lane load on each output: six input pairs (four of alexander_pd, two of demux12),
* each under a clock-pair copy held on, with the average current of its pair
vlcas lcas 0 {vcc - 1.0}
xql1 vcc qp le1 0 npn13G2 Nx=1
xql2 vcc qn le1 0 npn13G2 Nx=1
xqc1 le1 lcas lt1 0 npn13G2 Nx=1
xml1 lt1 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=3
xql3 vcc qp le2 0 npn13G2 Nx=1
xql4 vcc qn le2 0 npn13G2 Nx=1
xqc2 le2 lcas lt2 0 npn13G2 Nx=1
xml2 lt2 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=3
xql5 vcc qp le3 0 npn13G2 Nx=1
xql6 vcc qn le3 0 npn13G2 Nx=1
xqc3 le3 lcas lt3 0 npn13G2 Nx=1
xml3 lt3 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=3
xql7 vcc qp le4 0 npn13G2 Nx=1
xql8 vcc qn le4 0 npn13G2 Nx=1
xqc4 le4 lcas lt4 0 npn13G2 Nx=1
xml4 lt4 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=3
xql9 vcc qp le5 0 npn13G2 Nx=1
xql10 vcc qn le5 0 npn13G2 Nx=1
xqc5 le5 lcas lt5 0 npn13G2 Nx=1
xml5 lt5 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=2
xql11 vcc qp le6 0 npn13G2 Nx=1
xql12 vcc qn le6 0 npn13G2 Nx=1
xqc6 le6 lcas lt6 0 npn13G2 Nx=1
xml6 lt6 nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=2

.option reltol=1e-3
.control
* the trip point moves with the previous bit (master memory and slave kickback),
* so search once after a high and once after a low prior bit and take the centre.
* Results go to the const plot because every tran opens a new plot
let trip = vector(2)
let faults = 0
let q_prior = 0
let q_step = 0
let side = 0
while side < 2
  let prior = 0.06 - 0.12*side
  alterparam prior=$&prior
  let low = -0.032
  let high = 0.032
  let step = 0
  while step < 11
    let middle = (low + high)/2
    alterparam vin=$&middle
    reset
    tran 0.5p 305p
    let dq = v(qp) - v(qn)
    meas tran q1 find dq at=118p
    meas tran q2 find dq at=300p
    let const.q_prior = q1
    let const.q_step = q2
    destroy all
    if q_prior*prior le 0
      let faults = faults + 1
    end
    if q_step gt 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  if low le -0.032 or high ge 0.032
    let faults = faults + 1
  end
  let trip[side] = (low + high)/2
  let side = side + 1
end

if faults eq 0
  let offset_mv = 1e3*(trip[0] + trip[1])/2
  let hysteresis_mv = 1e3*(trip[1] - trip[0])/2
  print offset_mv hysteresis_mv
else
  echo offset outside +/-32 mV, or a prior bit was not taken
  print faults
end
.endc
