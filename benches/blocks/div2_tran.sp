* div2 chain 8 -> 4 -> 2 GHz with its real loads

.param fclk=8g
.param tper={1/fclk}
.param swing=0.28

* bias: 0.3 V over an rppd, so tails track the load sheet resistance
vref rref 0 dc 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 dc 0
fbias 0 nbias vsense 1
xmbias nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

vcc vcc 0 {vcc}

* 8 GHz clock at follower level
vckp ckbp 0 pulse({vcc-swing} {vcc} 0 20p 20p {tper/2-20p} {tper})
vckn ckbn 0 pulse({vcc} {vcc-swing} 0 20p 20p {tper/2-20p} {tper})
rckp ckbp ckb1 100
rckn ckbn ckb2 100
xqckp vcc ckb1 c8p 0 npn13G2 Nx=1
xqckn vcc ckb2 c8n 0 npn13G2 Nx=1
ickp c8p 0 dc 1m
ickn c8n 0 dc 1m

vcc1 vcc1 0 {vcc}
vcc2 vcc2 0 {vcc}
x1 c8p c8n c4p c4n k4p k4n nbias vcc1 0 div2
x2 c4p c4n c2p c2n k2p k2n nbias vcc2 0 div2

* loads: two demux12 on 4 GHz, four on 2 GHz, wire 20 fF a side
vdp dhi 0 dc {vcc}
vdn dlo 0 dc {vcc-swing}
xl1 dhi dlo c4p c4n l1a l1b l1c l1d nbias vcc 0 demux12
xl2 dhi dlo c4p c4n l2a l2b l2c l2d nbias vcc 0 demux12
xl3 dhi dlo c2p c2n l3a l3b l3c l3d nbias vcc 0 demux12
xl4 dhi dlo c2p c2n l4a l4b l4c l4d nbias vcc 0 demux12
xl5 dhi dlo c2p c2n l5a l5b l5c l5d nbias vcc 0 demux12
xl6 dhi dlo c2p c2n l6a l6b l6c l6d nbias vcc 0 demux12
cw4p c4p 0 20f
cw4n c4n 0 20f
cw2p c2p 0 20f
cw2n c2n 0 20f

.option reltol=1e-3
.ic v(k4p)={vcc} v(k4n)={vcc-swing} v(k2p)={vcc} v(k2n)={vcc-swing}

.control
tran 0.5p 4n
let d8 = v(c8p)-v(c8n)
let d4 = v(c4p)-v(c4n)
let d2 = v(c2p)-v(c2n)
meas tran t8 trig d8 val=0 rise=10 targ d8 val=0 rise=26
meas tran t4 trig d4 val=0 rise=5 targ d4 val=0 rise=13
meas tran t2 trig d2 val=0 rise=2 targ d2 val=0 rise=6
let fin_ghz = 16/t8/1e9
let f4_ghz = 8/t4/1e9
let f2_ghz = 4/t2/1e9
meas tran c4_high max v(c4p) from=2n to=4n
meas tran c4_low min v(c4p) from=2n to=4n
meas tran c2_high max v(c2p) from=2n to=4n
meas tran c2_low min v(c2p) from=2n to=4n
let c4_swing_mv = 1000*(c4_high - c4_low)
let c2_swing_mv = 1000*(c2_high - c2_low)
let c4_cm_below_vcc = v(vcc)[0] - (c4_high + c4_low)/2
meas tran t8edge when d8=0 rise=20
meas tran t4edge when d4=0 cross=1 td=$&t8edge
let i_div2_ma = -1000*mean(i(vcc1))
print fin_ghz f4_ghz f2_ghz c4_swing_mv c2_swing_mv c4_cm_below_vcc i_div2_ma
let tdiv_ps = (t4edge - t8edge)*1e12
print tdiv_ps

* device rules at the operating point and their peaks while switching
let vce_max_v = -10
let vce_peak_v = -10
let t = v(vcc1)-v(c4n)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(vcc1)-v(c4p)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(vcc2)-v(c2n)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(vcc2)-v(c2p)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xm.ed)-v(x1.m_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xm.ex)-v(x1.m_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.mn)-v(x1.xm.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.mn)-v(x1.xm.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.mp)-v(x1.xm.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.mp)-v(x1.xm.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xs.ed)-v(x1.s_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x1.xs.ex)-v(x1.s_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(k4n)-v(x1.xs.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(k4n)-v(x1.xs.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(k4p)-v(x1.xs.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(k4p)-v(x1.xs.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x2.xm.ed)-v(x2.m_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x2.xm.ex)-v(x2.m_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x2.mn)-v(x2.xm.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x2.mn)-v(x2.xm.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x2.mp)-v(x2.xm.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x2.mp)-v(x2.xm.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x2.xs.ed)-v(x2.s_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(x2.xs.ex)-v(x2.s_tail)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(k2n)-v(x2.xs.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(k2n)-v(x2.xs.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(k2p)-v(x2.xs.ed)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let t = v(k2p)-v(x2.xs.ex)
let vce_max_v = (vce_max_v + t[0] + abs(vce_max_v - t[0]))/2
let vce_peak_v = (vce_peak_v + vecmax(t) + abs(vce_peak_v - vecmax(t)))/2
let vbc_max_v = -10
let vbc_peak_v = -10
let t = v(c4n)-v(x2.xm.ed)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4n)-v(x2.xs.ex)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4p)-v(x2.xm.ex)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c4p)-v(x2.xs.ed)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c8n)-v(x1.xm.ed)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c8n)-v(x1.xs.ex)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c8p)-v(x1.xm.ex)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(c8p)-v(x1.xs.ed)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.mn)-v(x1.mp)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.mn)-v(k4p)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.mp)-v(x1.mn)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x1.mp)-v(k4n)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k4n)-v(vcc1)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k4n)-v(x1.mn)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k4n)-v(k4p)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k4p)-v(vcc1)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k4p)-v(x1.mp)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k4p)-v(k4n)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x2.mn)-v(x2.mp)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x2.mn)-v(k2p)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x2.mp)-v(x2.mn)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(x2.mp)-v(k2n)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k2n)-v(vcc2)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k2n)-v(x2.mn)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k2n)-v(k2p)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k2p)-v(vcc2)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k2p)-v(x2.mp)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let t = v(k2p)-v(k2n)
let vbc_max_v = (vbc_max_v + t[0] + abs(vbc_max_v - t[0]))/2
let vbc_peak_v = (vbc_peak_v + vecmax(t) + abs(vbc_peak_v - vecmax(t)))/2
let mos_max_v = -10
let mos_peak_v = -10
let t = abs(v(nbias)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.m_tail)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.m_tail)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.outn_r)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.outn_r)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.outp_r)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.outp_r)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.s_tail)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x1.s_tail)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x2.m_tail)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x2.m_tail)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x2.outn_r)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x2.outn_r)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x2.outp_r)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x2.outp_r)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x2.s_tail)-0)
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
let t = abs(v(x2.s_tail)-v(nbias))
let mos_max_v = (mos_max_v + t[0] + abs(mos_max_v - t[0]))/2
let mos_peak_v = (mos_peak_v + vecmax(t) + abs(mos_peak_v - vecmax(t)))/2
print vce_max_v vbc_max_v mos_max_v vce_peak_v vbc_peak_v mos_peak_v

* top of the band
alterparam fclk=11g
reset
tran 0.5p 3n
let d8 = v(c8p)-v(c8n)
let d4 = v(c4p)-v(c4n)
meas tran t8 trig d8 val=0 rise=10 targ d8 val=0 rise=26
meas tran t4 trig d4 val=0 rise=5 targ d4 val=0 rise=13
let fin_top_ghz = 16/t8/1e9
let f4_top_ghz = 8/t4/1e9
print fin_top_ghz f4_top_ghz
.endc
