* vco port gains at band code 3: each port stepped around vctl with the others at vctl
.param dvf=0 dvp=0 dvi=0
vcc vcc 0 dc {vcc}
vccv vccv 0 dc {vcc}
vccd vccd 0 dc {vcc}
vccb vccb 0 dc {vcc}
vccl vccl 0 dc {vcc}
vdd vdd 0 dc {vdd}
xbias nbias vctl vcc vdd 0 bias

vb0 b0 0 dc {vdd}
vb1 b1 0 dc {vdd}
vb2 b2 0 dc 0
vvf vf vctl dc {dvf}
vvp vp vctl dc {dvp}
vvi vi vctl dc {dvi}
xvco vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vccv 0 vco
xdac b0 b1 b2 iband nbias vccd vdd 0 band_dac
* frequency detector input pair on every stage
xfd0a fdc0a p0p fde0 0 npn13G2 nx=2
xfd0b fdc0b p0n fde0 0 npn13G2 nx=2
rfd0a vccl fdc0a 150
rfd0b vccl fdc0b 150
ifd0 fde0 0 1m
xfd1a fdc1a p1p fde1 0 npn13G2 nx=2
xfd1b fdc1b p1n fde1 0 npn13G2 nx=2
rfd1a vccl fdc1a 150
rfd1b vccl fdc1b 150
ifd1 fde1 0 1m
xfd2a fdc2a p2p fde2 0 npn13G2 nx=2
xfd2b fdc2b p2n fde2 0 npn13G2 nx=2
rfd2a vccl fdc2a 150
rfd2b vccl fdc2b 150
ifd2 fde2 0 1m
xfd3a fdc3a p3p fde3 0 npn13G2 nx=2
xfd3b fdc3b p3n fde3 0 npn13G2 nx=2
rfd3a vccl fdc3a 150
rfd3b vccl fdc3b 150
ifd3 fde3 0 1m
* clk_buf on stages 0 and 2, each loaded as clk_i: four sampler latches, two pd latches, div2
xbufi p0p p0n clkip clkin nbias vccb 0 clk_buf
xbufq p2p p2n clkqp clkqn nbias vccb 0 clk_buf
cwclkip clkip 0 20f
cwclkin clkin 0 20f
xclki0a clkic0a clkip clkie0 0 npn13G2 nx=2
xclki0b clkic0b clkin clkie0 0 npn13G2 nx=2
rclki0a vccl clkic0a 150
rclki0b vccl clkic0b 150
iclki0 clkie0 0 2m
xclki1a clkic1a clkip clkie1 0 npn13G2 nx=2
xclki1b clkic1b clkin clkie1 0 npn13G2 nx=2
rclki1a vccl clkic1a 150
rclki1b vccl clkic1b 150
iclki1 clkie1 0 2m
xclki2a clkic2a clkip clkie2 0 npn13G2 nx=2
xclki2b clkic2b clkin clkie2 0 npn13G2 nx=2
rclki2a vccl clkic2a 150
rclki2b vccl clkic2b 150
iclki2 clkie2 0 2m
xclki3a clkic3a clkip clkie3 0 npn13G2 nx=2
xclki3b clkic3b clkin clkie3 0 npn13G2 nx=2
rclki3a vccl clkic3a 150
rclki3b vccl clkic3b 150
iclki3 clkie3 0 2m
xclki4a clkic4a clkip clkie4 0 npn13G2 nx=2
xclki4b clkic4b clkin clkie4 0 npn13G2 nx=2
rclki4a vccl clkic4a 150
rclki4b vccl clkic4b 150
iclki4 clkie4 0 2m
xclki5a clkic5a clkip clkie5 0 npn13G2 nx=2
xclki5b clkic5b clkin clkie5 0 npn13G2 nx=2
rclki5a vccl clkic5a 150
rclki5b vccl clkic5b 150
iclki5 clkie5 0 2m
xclki6a clkic6a clkip clkie6 0 npn13G2 nx=2
xclki6b clkic6b clkin clkie6 0 npn13G2 nx=2
rclki6a vccl clkic6a 150
rclki6b vccl clkic6b 150
iclki6 clkie6 0 2m
xclki7a clkic7a clkip clkie7 0 npn13G2 nx=2
xclki7b clkic7b clkin clkie7 0 npn13G2 nx=2
rclki7a vccl clkic7a 150
rclki7b vccl clkic7b 150
iclki7 clkie7 0 2m
cwclkqp clkqp 0 20f
cwclkqn clkqn 0 20f
xclkq0a clkqc0a clkqp clkqe0 0 npn13G2 nx=2
xclkq0b clkqc0b clkqn clkqe0 0 npn13G2 nx=2
rclkq0a vccl clkqc0a 150
rclkq0b vccl clkqc0b 150
iclkq0 clkqe0 0 2m
xclkq1a clkqc1a clkqp clkqe1 0 npn13G2 nx=2
xclkq1b clkqc1b clkqn clkqe1 0 npn13G2 nx=2
rclkq1a vccl clkqc1a 150
rclkq1b vccl clkqc1b 150
iclkq1 clkqe1 0 2m
xclkq2a clkqc2a clkqp clkqe2 0 npn13G2 nx=2
xclkq2b clkqc2b clkqn clkqe2 0 npn13G2 nx=2
rclkq2a vccl clkqc2a 150
rclkq2b vccl clkqc2b 150
iclkq2 clkqe2 0 2m
xclkq3a clkqc3a clkqp clkqe3 0 npn13G2 nx=2
xclkq3b clkqc3b clkqn clkqe3 0 npn13G2 nx=2
rclkq3a vccl clkqc3a 150
rclkq3b vccl clkqc3b 150
iclkq3 clkqe3 0 2m
xclkq4a clkqc4a clkqp clkqe4 0 npn13G2 nx=2
xclkq4b clkqc4b clkqn clkqe4 0 npn13G2 nx=2
rclkq4a vccl clkqc4a 150
rclkq4b vccl clkqc4b 150
iclkq4 clkqe4 0 2m
xclkq5a clkqc5a clkqp clkqe5 0 npn13G2 nx=2
xclkq5b clkqc5b clkqn clkqe5 0 npn13G2 nx=2
rclkq5a vccl clkqc5a 150
rclkq5b vccl clkqc5b 150
iclkq5 clkqe5 0 2m
xclkq6a clkqc6a clkqp clkqe6 0 npn13G2 nx=2
xclkq6b clkqc6b clkqn clkqe6 0 npn13G2 nx=2
rclkq6a vccl clkqc6a 150
rclkq6b vccl clkqc6b 150
iclkq6 clkqe6 0 2m
xclkq7a clkqc7a clkqp clkqe7 0 npn13G2 nx=2
xclkq7b clkqc7b clkqn clkqe7 0 npn13G2 nx=2
rclkq7a vccl clkqc7a 150
rclkq7b vccl clkqc7b 150
iclkq7 clkqe7 0 2m

ikick 0 p0p pulse(0 1m 10p 5p 5p 20p 1)
.option reltol=1e-3
.control
alterparam dvf = 0
alterparam dvp = 0
alterparam dvi = 0
reset
tran 0.5p 4n 0 0.25p
let d0 = v(p0p) - v(p0n)
meas tran t1 when d0=0 rise=1 td=1.5n
meas tran t17 when d0=0 rise=17 td=1.5n
let f_ref = 16/(t17 - t1)/1e9
setplot const
let f_ref = tran1.f_ref
alterparam dvf = -0.1
alterparam dvp = 0
alterparam dvi = 0
reset
tran 0.5p 4n 0 0.25p
let d0 = v(p0p) - v(p0n)
meas tran t1 when d0=0 rise=1 td=1.5n
meas tran t17 when d0=0 rise=17 td=1.5n
let f_vflo = 16/(t17 - t1)/1e9
setplot const
let f_vflo = tran2.f_vflo
alterparam dvf = 0.1
alterparam dvp = 0
alterparam dvi = 0
reset
tran 0.5p 4n 0 0.25p
let d0 = v(p0p) - v(p0n)
meas tran t1 when d0=0 rise=1 td=1.5n
meas tran t17 when d0=0 rise=17 td=1.5n
let f_vfhi = 16/(t17 - t1)/1e9
setplot const
let f_vfhi = tran3.f_vfhi
alterparam dvf = 0
alterparam dvp = -0.2
alterparam dvi = 0
reset
tran 0.5p 4n 0 0.25p
let d0 = v(p0p) - v(p0n)
meas tran t1 when d0=0 rise=1 td=1.5n
meas tran t17 when d0=0 rise=17 td=1.5n
let f_vplo = 16/(t17 - t1)/1e9
setplot const
let f_vplo = tran4.f_vplo
alterparam dvf = 0
alterparam dvp = 0.2
alterparam dvi = 0
reset
tran 0.5p 4n 0 0.25p
let d0 = v(p0p) - v(p0n)
meas tran t1 when d0=0 rise=1 td=1.5n
meas tran t17 when d0=0 rise=17 td=1.5n
let f_vphi = 16/(t17 - t1)/1e9
setplot const
let f_vphi = tran5.f_vphi
alterparam dvf = 0
alterparam dvp = 0
alterparam dvi = -0.2
reset
tran 0.5p 4n 0 0.25p
let d0 = v(p0p) - v(p0n)
meas tran t1 when d0=0 rise=1 td=1.5n
meas tran t17 when d0=0 rise=17 td=1.5n
let f_vilo = 16/(t17 - t1)/1e9
setplot const
let f_vilo = tran6.f_vilo
alterparam dvf = 0
alterparam dvp = 0
alterparam dvi = 0.2
reset
tran 0.5p 4n 0 0.25p
let d0 = v(p0p) - v(p0n)
meas tran t1 when d0=0 rise=1 td=1.5n
meas tran t17 when d0=0 rise=17 td=1.5n
let f_vihi = 16/(t17 - t1)/1e9
setplot const
let f_vihi = tran7.f_vihi

let kf_ghz_per_v = (f_vfhi - f_vflo)/0.2
let kp_ghz_per_v = (f_vphi - f_vplo)/0.4
let ki_ghz_per_v = (f_vihi - f_vilo)/0.4
let kp_over_ki = kp_ghz_per_v/ki_ghz_per_v
echo f_code3_ghz = $&f_ref
echo kf_ghz_per_v = $&kf_ghz_per_v
echo kp_ghz_per_v = $&kp_ghz_per_v
echo ki_ghz_per_v = $&ki_ghz_per_v
echo kp_over_ki = $&kp_over_ki
.endc
