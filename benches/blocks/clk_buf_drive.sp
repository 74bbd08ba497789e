* clk_buf at 8 GHz from a collector-level source, loaded as clk_i
vcc vcc 0 dc {vcc}
vccb vccb 0 dc {vcc}
vccl vccl 0 dc {vcc}
vdd vdd 0 dc {vdd}
xbias nbias vctl vcc vdd 0 bias
* ring-stage-like drive: 3 mA switched into 150 ohm loads, 20 ps edges
rsp vcc inp 150
rsn vcc inn 150
csp inp 0 30f
csn inn 0 30f
isp inp 0 pulse(0 2m 0 20p 20p 42.5p 125p)
isn inn 0 pulse(2m 0 0 20p 20p 42.5p 125p)
xbuf inp inn outp outn nbias vccb 0 clk_buf
cwoutp outp 0 20f
cwoutn outn 0 20f
xout0a outc0a outp oute0 0 npn13G2 nx=2
xout0b outc0b outn oute0 0 npn13G2 nx=2
rout0a vccl outc0a 150
rout0b vccl outc0b 150
iout0 oute0 0 2m
xout1a outc1a outp oute1 0 npn13G2 nx=2
xout1b outc1b outn oute1 0 npn13G2 nx=2
rout1a vccl outc1a 150
rout1b vccl outc1b 150
iout1 oute1 0 2m
xout2a outc2a outp oute2 0 npn13G2 nx=2
xout2b outc2b outn oute2 0 npn13G2 nx=2
rout2a vccl outc2a 150
rout2b vccl outc2b 150
iout2 oute2 0 2m
xout3a outc3a outp oute3 0 npn13G2 nx=2
xout3b outc3b outn oute3 0 npn13G2 nx=2
rout3a vccl outc3a 150
rout3b vccl outc3b 150
iout3 oute3 0 2m
xout4a outc4a outp oute4 0 npn13G2 nx=2
xout4b outc4b outn oute4 0 npn13G2 nx=2
rout4a vccl outc4a 150
rout4b vccl outc4b 150
iout4 oute4 0 2m
xout5a outc5a outp oute5 0 npn13G2 nx=2
xout5b outc5b outn oute5 0 npn13G2 nx=2
rout5a vccl outc5a 150
rout5b vccl outc5b 150
iout5 oute5 0 2m
xout6a outc6a outp oute6 0 npn13G2 nx=2
xout6b outc6b outn oute6 0 npn13G2 nx=2
rout6a vccl outc6a 150
rout6b vccl outc6b 150
iout6 oute6 0 2m
xout7a outc7a outp oute7 0 npn13G2 nx=2
xout7b outc7b outn oute7 0 npn13G2 nx=2
rout7a vccl outc7a 150
rout7b vccl outc7b 150
iout7 oute7 0 2m
.option reltol=1e-3
.control
op
set vce_max = 0
set vbc_max = -1
set mos_max = 0
let t = v(xbuf.bn) - v(xbuf.ce)
if t > $vce_max
  set vce_max = $&t
end
let t = v(inp) - v(xbuf.bn)
if t > $vbc_max
  set vbc_max = $&t
end
let t = v(xbuf.bp) - v(xbuf.ce)
if t > $vce_max
  set vce_max = $&t
end
let t = v(inn) - v(xbuf.bp)
if t > $vbc_max
  set vbc_max = $&t
end
let t = abs(v(xbuf.ct) - v(nbias))
if t > $mos_max
  set mos_max = $&t
end
let t = abs(v(xbuf.ct) - 0)
if t > $mos_max
  set mos_max = $&t
end
let t = abs(v(xbuf.ct) - 0)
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
let t = v(vccb) - v(outp)
if t > $vce_max
  set vce_max = $&t
end
let t = v(xbuf.bp) - v(vccb)
if t > $vbc_max
  set vbc_max = $&t
end
let t = v(vccb) - v(outn)
if t > $vce_max
  set vce_max = $&t
end
let t = v(xbuf.bn) - v(vccb)
if t > $vbc_max
  set vbc_max = $&t
end
let t = abs(v(xbuf.fp) - v(nbias))
if t > $mos_max
  set mos_max = $&t
end
let t = abs(v(xbuf.fp) - 0)
if t > $mos_max
  set mos_max = $&t
end
let t = abs(v(xbuf.fp) - 0)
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
let t = abs(v(xbuf.fn) - v(nbias))
if t > $mos_max
  set mos_max = $&t
end
let t = abs(v(xbuf.fn) - 0)
if t > $mos_max
  set mos_max = $&t
end
let t = abs(v(xbuf.fn) - 0)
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
echo vce_max_v = $vce_max
echo vbc_max_v = $vbc_max
echo mos_max_v = $mos_max
tran 0.5p 2n 0 0.25p
let din = v(inp) - v(inn)
let dout = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2
meas tran swing pp dout from=1n to=2n
meas tran cmavg avg cm from=1n to=2n
meas tran tin when din=0 rise=1 td=1n
meas tran tout when dout=0 rise=1 td=$&tin
meas tran trise trig dout val=-0.18 rise=1 td=1n targ dout val=0.18 rise=1 td=1n
meas tran ibuf avg i(vccb) from=1n to=2n
let swing_mvppd = swing*1000
meas tran vccval avg v(vcc) from=1n to=2n
let cm_below_vcc_v = vccval - cmavg
let delay_ps = (tout - tin)*1e12
let rise_30_70_ps = trise*1e12
let icc_ma = -ibuf*1000
echo swing_mvppd = $&swing_mvppd
echo cm_below_vcc_v = $&cm_below_vcc_v
echo delay_ps = $&delay_ps
echo rise_30_70_ps = $&rise_30_70_ps
echo icc_ma = $&icc_ma
.endc
