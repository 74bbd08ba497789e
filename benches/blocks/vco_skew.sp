* vco phase spacing and supply current at band code 3, ports at vctl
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
vvf vf vctl dc 0
vvp vp vctl dc 0
vvi vi vctl dc 0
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
tran 0.5p 3n 0 0.25p
let d0 = v(p0p) - v(p0n)
let d1 = v(p1p) - v(p1n)
let d2 = v(p2p) - v(p2n)
let d3 = v(p3p) - v(p3n)
meas tran t0 when d0=0 rise=1 td=2n
meas tran period trig d0 val=0 rise=1 td=2n targ d0 val=0 rise=2 td=2n
meas tran t1 when d1=0 rise=1 td=$&t0
meas tran t2 when d2=0 rise=1 td=$&t0
meas tran t3 when d3=0 rise=1 td=$&t0
meas tran t4 when d0=0 fall=1 td=$&t0
meas tran t5 when d1=0 fall=1 td=$&t0
meas tran t6 when d2=0 fall=1 td=$&t0
meas tran t7 when d3=0 fall=1 td=$&t0
let step = period/8
let error = vector(7)
let error[0] = t1 - t0 - step
let error[1] = t2 - t0 - 2*step
let error[2] = t3 - t0 - 3*step
let error[3] = t4 - t0 - 4*step
let error[4] = t5 - t0 - 5*step
let error[5] = t6 - t0 - 6*step
let error[6] = t7 - t0 - 7*step
let skew_ps = vecmax(abs(error))*1e12
let freq_ghz = 1/period/1e9
meas tran ivco avg i(vccv) from=2n to=3n
meas tran ibuf avg i(vccb) from=2n to=3n
meas tran idac avg i(vccd) from=2n to=3n
meas tran swing pp d0 from=2n to=3n
meas tran bufswing pp v(clkip) from=2n to=3n
let bufswing_pp_mv = 2000*bufswing
let icc_ma = -ivco*1000
let icc_clk_buf_ma = -ibuf*500
let icc_band_ma = -idac*1000
let swing_ppd_mv = swing*1000
echo freq_ghz = $&freq_ghz
echo skew_ps = $&skew_ps
echo icc_ma = $&icc_ma
echo icc_clk_buf_ma = $&icc_clk_buf_ma
echo icc_band_ma = $&icc_band_ma
echo swing_ppd_mv = $&swing_ppd_mv
echo bufswing_pp_mv = $&bufswing_pp_mv
.endc
