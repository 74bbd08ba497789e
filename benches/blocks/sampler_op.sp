* sampler operating point, one copy holding and one tracking in each latch

vcc vcc 0 {vcc}

* bias reference, 0.3 V over rppd like the bias block
vref rref 0 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 0
fref 0 nbias vsense 1
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

* data at collector level, clock at follower level
vdh dh 0 {vcc}
vdl dl 0 {vcc-0.3}
vch ch 0 {vcc-0.85}
vcl cl 0 {vcc-1.15}

xa dh dl ch cl qap qan nbias vcc 0 sampler
xb dh dl cl ch qbp qbn nbias vcc 0 sampler

.control
op
let vce = vector(24)
let vbc = vector(24)
let mos = vector(9)
let vce[0] = v(xa.mn) - v(xa.m_ed)
let vbc[0] = v(dh) - v(xa.mn)
let vce[1] = v(xa.mp) - v(xa.m_ed)
let vbc[1] = v(dl) - v(xa.mp)
let vce[2] = v(xa.mn) - v(xa.m_eh)
let vbc[2] = v(xa.mp) - v(xa.mn)
let vce[3] = v(xa.mp) - v(xa.m_eh)
let vbc[3] = v(xa.mn) - v(xa.mp)
let vce[4] = v(xa.m_ed) - v(xa.m_tail)
let vbc[4] = v(cl) - v(xa.m_ed)
let vce[5] = v(xa.m_eh) - v(xa.m_tail)
let vbc[5] = v(ch) - v(xa.m_eh)
let vce[6] = v(qan) - v(xa.s_ed)
let vbc[6] = v(xa.mp) - v(qan)
let vce[7] = v(qap) - v(xa.s_ed)
let vbc[7] = v(xa.mn) - v(qap)
let vce[8] = v(qan) - v(xa.s_eh)
let vbc[8] = v(qap) - v(qan)
let vce[9] = v(qap) - v(xa.s_eh)
let vbc[9] = v(qan) - v(qap)
let vce[10] = v(xa.s_ed) - v(xa.s_tail)
let vbc[10] = v(ch) - v(xa.s_ed)
let vce[11] = v(xa.s_eh) - v(xa.s_tail)
let vbc[11] = v(cl) - v(xa.s_eh)
let vce[12] = v(xb.mn) - v(xb.m_ed)
let vbc[12] = v(dh) - v(xb.mn)
let vce[13] = v(xb.mp) - v(xb.m_ed)
let vbc[13] = v(dl) - v(xb.mp)
let vce[14] = v(xb.mn) - v(xb.m_eh)
let vbc[14] = v(xb.mp) - v(xb.mn)
let vce[15] = v(xb.mp) - v(xb.m_eh)
let vbc[15] = v(xb.mn) - v(xb.mp)
let vce[16] = v(xb.m_ed) - v(xb.m_tail)
let vbc[16] = v(ch) - v(xb.m_ed)
let vce[17] = v(xb.m_eh) - v(xb.m_tail)
let vbc[17] = v(cl) - v(xb.m_eh)
let vce[18] = v(qbn) - v(xb.s_ed)
let vbc[18] = v(xb.mp) - v(qbn)
let vce[19] = v(qbp) - v(xb.s_ed)
let vbc[19] = v(xb.mn) - v(qbp)
let vce[20] = v(qbn) - v(xb.s_eh)
let vbc[20] = v(qbp) - v(qbn)
let vce[21] = v(qbp) - v(xb.s_eh)
let vbc[21] = v(qbn) - v(qbp)
let vce[22] = v(xb.s_ed) - v(xb.s_tail)
let vbc[22] = v(cl) - v(xb.s_ed)
let vce[23] = v(xb.s_eh) - v(xb.s_tail)
let vbc[23] = v(ch) - v(xb.s_eh)

* tails: drain, gate and gate-drain, bulk and source at vss
let mos[0] = v(xa.m_tail)
let mos[1] = abs(v(xa.m_tail) - v(nbias))
let mos[2] = v(xa.s_tail)
let mos[3] = abs(v(xa.s_tail) - v(nbias))
let mos[4] = v(xb.m_tail)
let mos[5] = abs(v(xb.m_tail) - v(nbias))
let mos[6] = v(xb.s_tail)
let mos[7] = abs(v(xb.s_tail) - v(nbias))
let mos[8] = v(nbias)

let vce_max_v = vecmax(vce)
let vbc_max_v = vecmax(vbc)
let mos_max_v = vecmax(mos)
let supply_ma = -1000*i(vcc)/2
print vce_max_v vbc_max_v mos_max_v supply_ma
.endc
