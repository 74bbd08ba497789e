* ring frequency move for the bias reference moved by +1% and -1%, band and vf holding 8 GHz
* the bias block has a supply of its own, so dref scales vref = vdd/4 and with it the reference current
* vf, vp and vi stay at their nominal voltages while vctl follows the moved bias
* band holding 8 GHz: 2 at tt, 5 at slow and slow_cold, 0 at fast
.param dref=0 vctl0=1.6 dvf=0
.param band={vdd < 1.17 ? 5 : vdd > 1.23 ? 0 : 2}
vcc vcc 0 dc {vcc}
vdd vdd 0 dc {vdd}
vddb vddb 0 dc {vdd*(1+dref)}
xbias nbias vctl vcc vddb 0 bias

vb0 b0 0 dc {vdd*(band - 2*floor(band/2))}
vb1 b1 0 dc {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 b2 0 dc {vdd*floor(band/4)}
vvf vf 0 dc {vctl0+dvf}
vvp vp 0 dc {vctl0}
vvi vi 0 dc {vctl0}
vdp dp 0 dc {vcc}
vdn dn 0 dc {vcc-0.3}
xvco vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vcc 0 vco
xband b0 b1 b2 iband nbias vcc vdd 0 band_dac
xbufi p0p p0n cip cin nbias vcc 0 clk_buf
xbufq p2p p2n cqp cqn nbias vcc 0 clk_buf
xfd p0p p0n p1p p1n p2p p2n p3p p3n dp dn fup fun fdp fdn nbias vcc 0 fd

ikick 0 p0p pulse(0 1m 10p 5p 5p 20p 1)
.option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear

.control
* ports fixed at the nominal vctl, as Cf and the pump hold them
op
let vctl_nominal = v(vctl)
alterparam vctl0 = $&vctl_nominal

* vf for 8 GHz by one secant step from vctl and vctl + 0.1 V
alterparam dref = 0
alterparam dvf = 0
reset
tran 1p 3n 0 2p
let clock = v(cip) - v(cin)
meas tran t1 when clock=0 rise=1 td=1.5n
meas tran t9 when clock=0 rise=9 td=1.5n
let f_a = 8/(t9 - t1)/1e9
setplot const
let f_a = tran1.f_a
alterparam dvf = 0.1
reset
tran 1p 3n 0 2p
let clock = v(cip) - v(cin)
meas tran t1 when clock=0 rise=1 td=1.5n
meas tran t9 when clock=0 rise=9 td=1.5n
let f_b = 8/(t9 - t1)/1e9
setplot const
let f_b = tran2.f_b
let dvf_8g = 0.1*(8 - f_a)/(f_b - f_a)
alterparam dvf = $&dvf_8g

* nominal, +1% and -1% at that vf
alterparam dref = 0
reset
tran 1p 3n 0 2p
let clock = v(cip) - v(cin)
meas tran t1 when clock=0 rise=1 td=1.5n
meas tran t9 when clock=0 rise=9 td=1.5n
let f_nom = 8/(t9 - t1)/1e9
setplot const
let f_nom = tran3.f_nom
alterparam dref = 0.01
reset
tran 1p 3n 0 2p
let clock = v(cip) - v(cin)
meas tran t1 when clock=0 rise=1 td=1.5n
meas tran t9 when clock=0 rise=9 td=1.5n
let f_up = 8/(t9 - t1)/1e9
setplot const
let f_up = tran4.f_up
alterparam dref = -0.01
reset
tran 1p 3n 0 2p
let clock = v(cip) - v(cin)
meas tran t1 when clock=0 rise=1 td=1.5n
meas tran t9 when clock=0 rise=9 td=1.5n
let f_dn = 8/(t9 - t1)/1e9
setplot const
let f_dn = tran5.f_dn

let move_up_mhz = 1000*(f_up - f_nom)
let move_dn_mhz = 1000*(f_dn - f_nom)
echo dvf_v = $&dvf_8g
echo f_nom_ghz = $&f_nom
echo move_up_mhz = $&move_up_mhz
echo move_dn_mhz = $&move_dn_mhz
.endc
