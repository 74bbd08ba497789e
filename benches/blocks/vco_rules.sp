* vco, band_dac and clk_buf device rules at the DC operating point, band codes 0 and 7, vf at both ends
.param bit0=0 bit1=0 bit2=0 dvf=0
vcc vcc 0 dc {vcc}
vccv vccv 0 dc {vcc}
vccd vccd 0 dc {vcc}
vccb vccb 0 dc {vcc}
vccl vccl 0 dc {vcc}
vdd vdd 0 dc {vdd}
xbias nbias vctl vcc vdd 0 bias

vb0 b0 0 dc {bit0*vdd}
vb1 b1 0 dc {bit1*vdd}
vb2 b2 0 dc {bit2*vdd}
vvf vf vctl dc {dvf}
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

.control
set vce_max = 0
set vbc_max = -1
set mos_max = 0
set icc_max = 0
set icc_min = 100
foreach code 0 7
  let c = $code
  let v0 = c - 2*floor(c/2)
  let v1 = floor(c/2) - 2*floor(c/4)
  let v2 = floor(c/4)
  alterparam bit0 = $&v0
  alterparam bit1 = $&v1
  alterparam bit2 = $&v2
  foreach dv -0.2 0.2
  alterparam dvf = $dv
  reset
  op
  let t = v(p0n) - v(xvco.em0)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p3n) - v(p0n)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p0p) - v(xvco.em0)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p3p) - v(p0p)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p0n) - v(xvco.el0)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p0p) - v(p0n)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p0p) - v(xvco.el0)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p0n) - v(p0p)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xvco.em0) - v(xvco.am0)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.em0)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xvco.el0) - v(xvco.al0)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.el0)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.am0) - v(xvco.nfast))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.am0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.am0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al0) - v(xvco.nslow))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0p) - v(vp))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(p0p))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0n) - v(vp))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(p0n))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0p) - v(vi))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(p0p))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0n) - v(vi))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(p0n))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p0n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(p1n) - v(xvco.em1)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p0p) - v(p1n)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p1p) - v(xvco.em1)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p0n) - v(p1p)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p1n) - v(xvco.el1)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p1p) - v(p1n)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p1p) - v(xvco.el1)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p1n) - v(p1p)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xvco.em1) - v(xvco.am1)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.em1)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xvco.el1) - v(xvco.al1)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.el1)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.am1) - v(xvco.nfast))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.am1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.am1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al1) - v(xvco.nslow))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1p) - v(vp))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(p1p))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1n) - v(vp))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(p1n))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1p) - v(vi))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(p1p))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1n) - v(vi))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(p1n))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p1n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(xvco.dn1) - v(xvco.de1)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p1p) - v(xvco.dn1)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xvco.dp1) - v(xvco.de1)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p1n) - v(xvco.dp1)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.dt1) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.dt1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.dt1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(p2n) - v(xvco.em2)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p1p) - v(p2n)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p2p) - v(xvco.em2)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p1n) - v(p2p)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p2n) - v(xvco.el2)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p2p) - v(p2n)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p2p) - v(xvco.el2)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p2n) - v(p2p)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xvco.em2) - v(xvco.am2)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.em2)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xvco.el2) - v(xvco.al2)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.el2)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.am2) - v(xvco.nfast))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.am2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.am2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al2) - v(xvco.nslow))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2p) - v(vp))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(p2p))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2n) - v(vp))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(p2n))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2p) - v(vi))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(p2p))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2n) - v(vi))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(p2n))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p2n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(p3n) - v(xvco.em3)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p2p) - v(p3n)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p3p) - v(xvco.em3)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p2n) - v(p3p)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p3n) - v(xvco.el3)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p3p) - v(p3n)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(p3p) - v(xvco.el3)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p3n) - v(p3p)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xvco.em3) - v(xvco.am3)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.em3)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xvco.el3) - v(xvco.al3)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.el3)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.am3) - v(xvco.nfast))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.am3) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.am3) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al3) - v(xvco.nslow))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al3) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.al3) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3p) - v(vp))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(p3p))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3n) - v(vp))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(p3n))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vp) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3p) - v(vi))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(p3p))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3p) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3n) - v(vi))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(p3n))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vi) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(p3n) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(xvco.dn3) - v(xvco.de3)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p3p) - v(xvco.dn3)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xvco.dp3) - v(xvco.de3)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p3n) - v(xvco.dp3)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.dt3) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.dt3) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.dt3) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.vce)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.vcas)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.vce) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.vce) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.vce) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.vce) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.a0) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.a0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.a0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(xvco.c0) - v(xvco.a0)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.c0)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.sl) - v(xvco.pt))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.sl) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.sl) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.yf) - v(xvco.pt))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.yf) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.yf) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(iband) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(iband) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(iband) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(iband) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.yf) - v(iband))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.yf) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.yf) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(iband) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(iband) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.sfa) - v(xvco.pt))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.sfa) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.sfa) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.sfb) - v(xvco.pt))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.sfb) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.sfb) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.pt) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.fdump) - v(vf))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.fdump) - v(xvco.sfa))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.fdump) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vf) - v(xvco.sfa))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vf) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.sfa) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.yf) - v(vctl))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.yf) - v(xvco.sfb))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.yf) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vctl) - v(xvco.sfb))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(vctl) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.sfb) - v(vccv))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(xvco.fdump) - v(xvco.fdn)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.fdump) - v(xvco.fdump)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.fdn) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.fdn) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.fdn) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.fdn) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(iband) - v(xvco.afl)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.pt) - v(iband)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.afl) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.afl) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.afl) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(xvco.yf) - v(xvco.yfe)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.yf) - v(xvco.yf)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(xvco.sl) - v(xvco.a2)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.vcas) - v(xvco.sl)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.a2) - v(xvco.nfast))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.a2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.a2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nfast) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(xvco.sl) - v(xvco.sle)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xvco.sl) - v(xvco.sl)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xvco.nslow) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(xdac.vcas) - v(xdac.vg)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xdac.vcas) - v(xdac.vcas)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xdac.vg) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.vg) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.vg) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.vg) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(iband) - v(xdac.a0)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xdac.vcas) - v(iband)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xdac.a0) - v(b0))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a0) - v(xdac.s0))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b0) - v(xdac.s0))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a0) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s0) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s0) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(iband) - v(xdac.a1)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xdac.vcas) - v(iband)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xdac.a1) - v(b1))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a1) - v(xdac.s1))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b1) - v(xdac.s1))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a1) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s1) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s1) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(iband) - v(xdac.a2)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xdac.vcas) - v(iband)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xdac.a2) - v(b2))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a2) - v(xdac.s2))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b2) - v(xdac.s2))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(b2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a2) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.a2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s2) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xdac.s2) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(xbufi.bn) - v(xbufi.ce)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p0p) - v(xbufi.bn)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xbufi.bp) - v(xbufi.ce)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p0n) - v(xbufi.bp)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xbufi.ct) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufi.ct) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufi.ct) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(vccb) - v(clkip)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xbufi.bp) - v(vccb)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(vccb) - v(clkin)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xbufi.bn) - v(vccb)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xbufi.fp) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufi.fp) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufi.fp) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufi.fn) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufi.fn) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufi.fn) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(xbufq.bn) - v(xbufq.ce)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p2p) - v(xbufq.bn)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(xbufq.bp) - v(xbufq.ce)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(p2n) - v(xbufq.bp)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xbufq.ct) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufq.ct) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufq.ct) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = v(vccb) - v(clkqp)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xbufq.bp) - v(vccb)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = v(vccb) - v(clkqn)
  if t > $vce_max
    set vce_max = $&t
  end
  let t = v(xbufq.bn) - v(vccb)
  if t > $vbc_max
    set vbc_max = $&t
  end
  let t = abs(v(xbufq.fp) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufq.fp) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufq.fp) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufq.fn) - v(nbias))
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufq.fn) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(xbufq.fn) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let t = abs(v(nbias) - 0)
  if t > $mos_max
    set mos_max = $&t
  end
  let icc = -i(vccv)*1000
  if icc > $icc_max
    set icc_max = $&icc
  end
  if icc < $icc_min
    set icc_min = $&icc
  end
  let icc_dac = -i(vccd)*1000
  let icc_buf = -i(vccb)*500
  set icc_dac = $&icc_dac
  set icc_buf = $&icc_buf
  end
end
echo vce_max_v = $vce_max
echo vbc_max_v = $vbc_max
echo mos_max_v = $mos_max
echo icc_min_ma = $icc_min
echo icc_max_ma = $icc_max
echo icc_band_code7_ma = $icc_dac
echo icc_clk_buf_ma = $icc_buf
.endc
