* pump operating point: up into vi at 1.4 V, dn from vi at 1.8 V, and both disabled

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vctl vctl 0 1.6
von en 0 {vdd}
vhi hi 0 {vcc}
vlo lo 0 {vcc-0.3}
vvlo vlo 0 1.4
vvhi vhi 0 1.8

* bias reference, 0.3 V over rppd like the bias block
vref rref 0 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 0
fref 0 nbias vsense 1
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

xa hi lo lo hi en vpa vlo vctl nbias vcc vdd 0 pump
xb lo hi hi lo en vpb vhi vctl nbias vcc vdd 0 pump
xc hi lo lo hi 0 vpc vlo vctl nbias vcc vdd 0 pump
xd lo hi hi lo 0 vpd vhi vctl nbias vcc vdd 0 pump

.control
op
let vce = vector(56)
let vbc = vector(56)
let mos = vector(258)
let vce[0] = v(vcc) - v(xa.xf0.e)
let vbc[0] = v(hi) - v(vcc)
let vce[1] = v(vcc) - v(xa.xf1.e)
let vbc[1] = v(lo) - v(vcc)
let vce[2] = v(vcc) - v(xa.xf2.e)
let vbc[2] = v(lo) - v(vcc)
let vce[3] = v(vcc) - v(xa.xf3.e)
let vbc[3] = v(hi) - v(vcc)
let vce[4] = v(vcc) - v(xa.xfr.e)
let vbc[4] = v(vcc) - v(vcc)
let vce[5] = v(xa.pd) - v(xa.rce)
let vbc[5] = v(xa.rf) - v(xa.pd)
let vce[6] = v(vctl) - v(xa.xvp.s1)
let vbc[6] = v(xa.ufp) - v(vctl)
let vce[7] = v(vpa) - v(xa.xvp.s1)
let vbc[7] = v(xa.ufn) - v(vpa)
let vce[8] = v(vpa) - v(xa.xvp.s2)
let vbc[8] = v(xa.dfp) - v(vpa)
let vce[9] = v(vctl) - v(xa.xvp.s2)
let vbc[9] = v(xa.dfn) - v(vctl)
let vce[10] = v(vctl) - v(xa.xvi.s1)
let vbc[10] = v(xa.ufp) - v(vctl)
let vce[11] = v(vlo) - v(xa.xvi.s1)
let vbc[11] = v(xa.ufn) - v(vlo)
let vce[12] = v(vlo) - v(xa.xvi.s2)
let vbc[12] = v(xa.dfp) - v(vlo)
let vce[13] = v(vctl) - v(xa.xvi.s2)
let vbc[13] = v(xa.dfn) - v(vctl)
let vce[14] = v(vcc) - v(xb.xf0.e)
let vbc[14] = v(lo) - v(vcc)
let vce[15] = v(vcc) - v(xb.xf1.e)
let vbc[15] = v(hi) - v(vcc)
let vce[16] = v(vcc) - v(xb.xf2.e)
let vbc[16] = v(hi) - v(vcc)
let vce[17] = v(vcc) - v(xb.xf3.e)
let vbc[17] = v(lo) - v(vcc)
let vce[18] = v(vcc) - v(xb.xfr.e)
let vbc[18] = v(vcc) - v(vcc)
let vce[19] = v(xb.pd) - v(xb.rce)
let vbc[19] = v(xb.rf) - v(xb.pd)
let vce[20] = v(vctl) - v(xb.xvp.s1)
let vbc[20] = v(xb.ufp) - v(vctl)
let vce[21] = v(vpb) - v(xb.xvp.s1)
let vbc[21] = v(xb.ufn) - v(vpb)
let vce[22] = v(vpb) - v(xb.xvp.s2)
let vbc[22] = v(xb.dfp) - v(vpb)
let vce[23] = v(vctl) - v(xb.xvp.s2)
let vbc[23] = v(xb.dfn) - v(vctl)
let vce[24] = v(vctl) - v(xb.xvi.s1)
let vbc[24] = v(xb.ufp) - v(vctl)
let vce[25] = v(vhi) - v(xb.xvi.s1)
let vbc[25] = v(xb.ufn) - v(vhi)
let vce[26] = v(vhi) - v(xb.xvi.s2)
let vbc[26] = v(xb.dfp) - v(vhi)
let vce[27] = v(vctl) - v(xb.xvi.s2)
let vbc[27] = v(xb.dfn) - v(vctl)
let vce[28] = v(vcc) - v(xc.xf0.e)
let vbc[28] = v(hi) - v(vcc)
let vce[29] = v(vcc) - v(xc.xf1.e)
let vbc[29] = v(lo) - v(vcc)
let vce[30] = v(vcc) - v(xc.xf2.e)
let vbc[30] = v(lo) - v(vcc)
let vce[31] = v(vcc) - v(xc.xf3.e)
let vbc[31] = v(hi) - v(vcc)
let vce[32] = v(vcc) - v(xc.xfr.e)
let vbc[32] = v(vcc) - v(vcc)
let vce[33] = v(xc.pd) - v(xc.rce)
let vbc[33] = v(xc.rf) - v(xc.pd)
let vce[34] = v(vctl) - v(xc.xvp.s1)
let vbc[34] = v(xc.ufp) - v(vctl)
let vce[35] = v(vpc) - v(xc.xvp.s1)
let vbc[35] = v(xc.ufn) - v(vpc)
let vce[36] = v(vpc) - v(xc.xvp.s2)
let vbc[36] = v(xc.dfp) - v(vpc)
let vce[37] = v(vctl) - v(xc.xvp.s2)
let vbc[37] = v(xc.dfn) - v(vctl)
let vce[38] = v(vctl) - v(xc.xvi.s1)
let vbc[38] = v(xc.ufp) - v(vctl)
let vce[39] = v(vlo) - v(xc.xvi.s1)
let vbc[39] = v(xc.ufn) - v(vlo)
let vce[40] = v(vlo) - v(xc.xvi.s2)
let vbc[40] = v(xc.dfp) - v(vlo)
let vce[41] = v(vctl) - v(xc.xvi.s2)
let vbc[41] = v(xc.dfn) - v(vctl)
let vce[42] = v(vcc) - v(xd.xf0.e)
let vbc[42] = v(lo) - v(vcc)
let vce[43] = v(vcc) - v(xd.xf1.e)
let vbc[43] = v(hi) - v(vcc)
let vce[44] = v(vcc) - v(xd.xf2.e)
let vbc[44] = v(hi) - v(vcc)
let vce[45] = v(vcc) - v(xd.xf3.e)
let vbc[45] = v(lo) - v(vcc)
let vce[46] = v(vcc) - v(xd.xfr.e)
let vbc[46] = v(vcc) - v(vcc)
let vce[47] = v(xd.pd) - v(xd.rce)
let vbc[47] = v(xd.rf) - v(xd.pd)
let vce[48] = v(vctl) - v(xd.xvp.s1)
let vbc[48] = v(xd.ufp) - v(vctl)
let vce[49] = v(vpd) - v(xd.xvp.s1)
let vbc[49] = v(xd.ufn) - v(vpd)
let vce[50] = v(vpd) - v(xd.xvp.s2)
let vbc[50] = v(xd.dfp) - v(vpd)
let vce[51] = v(vctl) - v(xd.xvp.s2)
let vbc[51] = v(xd.dfn) - v(vctl)
let vce[52] = v(vctl) - v(xd.xvi.s1)
let vbc[52] = v(xd.ufp) - v(vctl)
let vce[53] = v(vhi) - v(xd.xvi.s1)
let vbc[53] = v(xd.ufn) - v(vhi)
let vce[54] = v(vhi) - v(xd.xvi.s2)
let vbc[54] = v(xd.dfp) - v(vhi)
let vce[55] = v(vctl) - v(xd.xvi.s2)
let vbc[55] = v(xd.dfn) - v(vctl)

* every pair of mos terminals
let mos[0] = abs(v(xa.enb) - v(en))
let mos[1] = abs(v(xa.enb) - v(vdd))
let mos[2] = abs(v(xa.enb) - v(vdd))
let mos[3] = abs(v(en) - v(vdd))
let mos[4] = abs(v(en) - v(vdd))
let mos[5] = abs(v(xa.enb) - v(en))
let mos[6] = abs(v(xa.enb) - 0)
let mos[7] = abs(v(xa.enb) - 0)
let mos[8] = abs(v(en) - 0)
let mos[9] = abs(v(en) - 0)
let mos[10] = abs(v(nbias) - v(en))
let mos[11] = abs(v(nbias) - v(xa.ng))
let mos[12] = abs(v(nbias) - 0)
let mos[13] = abs(v(en) - v(xa.ng))
let mos[14] = abs(v(en) - 0)
let mos[15] = abs(v(xa.ng) - 0)
let mos[16] = abs(v(nbias) - v(xa.enb))
let mos[17] = abs(v(nbias) - v(xa.ng))
let mos[18] = abs(v(nbias) - v(vdd))
let mos[19] = abs(v(xa.enb) - v(xa.ng))
let mos[20] = abs(v(xa.enb) - v(vdd))
let mos[21] = abs(v(xa.ng) - v(vdd))
let mos[22] = abs(v(xa.ng) - v(xa.enb))
let mos[23] = abs(v(xa.ng) - 0)
let mos[24] = abs(v(xa.ng) - 0)
let mos[25] = abs(v(xa.enb) - 0)
let mos[26] = abs(v(xa.enb) - 0)
let mos[27] = abs(v(xa.rce) - v(xa.ng))
let mos[28] = abs(v(xa.rce) - 0)
let mos[29] = abs(v(xa.rce) - 0)
let mos[30] = abs(v(xa.ng) - 0)
let mos[31] = abs(v(xa.ng) - 0)
let mos[32] = abs(v(xa.pd) - v(vcc))
let mos[33] = abs(v(xa.pd) - v(vcc))
let mos[34] = abs(v(xa.pd) - v(vcc))
let mos[35] = abs(v(xa.pd) - v(vcc))
let mos[36] = abs(v(vpa) - v(xa.pd))
let mos[37] = abs(v(vpa) - v(vcc))
let mos[38] = abs(v(vpa) - v(vcc))
let mos[39] = abs(v(xa.pd) - v(vcc))
let mos[40] = abs(v(xa.pd) - v(vcc))
let mos[41] = abs(v(xa.xvp.s1) - v(xa.ng))
let mos[42] = abs(v(xa.xvp.s1) - 0)
let mos[43] = abs(v(xa.xvp.s1) - 0)
let mos[44] = abs(v(xa.ng) - 0)
let mos[45] = abs(v(xa.ng) - 0)
let mos[46] = abs(v(xa.xvp.s2) - v(xa.ng))
let mos[47] = abs(v(xa.xvp.s2) - 0)
let mos[48] = abs(v(xa.xvp.s2) - 0)
let mos[49] = abs(v(xa.ng) - 0)
let mos[50] = abs(v(xa.ng) - 0)
let mos[51] = abs(v(vlo) - v(xa.pd))
let mos[52] = abs(v(vlo) - v(vcc))
let mos[53] = abs(v(vlo) - v(vcc))
let mos[54] = abs(v(xa.pd) - v(vcc))
let mos[55] = abs(v(xa.pd) - v(vcc))
let mos[56] = abs(v(xa.xvi.s1) - v(xa.ng))
let mos[57] = abs(v(xa.xvi.s1) - 0)
let mos[58] = abs(v(xa.xvi.s1) - 0)
let mos[59] = abs(v(xa.ng) - 0)
let mos[60] = abs(v(xa.ng) - 0)
let mos[61] = abs(v(xa.xvi.s2) - v(xa.ng))
let mos[62] = abs(v(xa.xvi.s2) - 0)
let mos[63] = abs(v(xa.xvi.s2) - 0)
let mos[64] = abs(v(xa.ng) - 0)
let mos[65] = abs(v(xa.ng) - 0)
let mos[66] = abs(v(xb.enb) - v(en))
let mos[67] = abs(v(xb.enb) - v(vdd))
let mos[68] = abs(v(xb.enb) - v(vdd))
let mos[69] = abs(v(en) - v(vdd))
let mos[70] = abs(v(en) - v(vdd))
let mos[71] = abs(v(xb.enb) - v(en))
let mos[72] = abs(v(xb.enb) - 0)
let mos[73] = abs(v(xb.enb) - 0)
let mos[74] = abs(v(en) - 0)
let mos[75] = abs(v(en) - 0)
let mos[76] = abs(v(nbias) - v(en))
let mos[77] = abs(v(nbias) - v(xb.ng))
let mos[78] = abs(v(nbias) - 0)
let mos[79] = abs(v(en) - v(xb.ng))
let mos[80] = abs(v(en) - 0)
let mos[81] = abs(v(xb.ng) - 0)
let mos[82] = abs(v(nbias) - v(xb.enb))
let mos[83] = abs(v(nbias) - v(xb.ng))
let mos[84] = abs(v(nbias) - v(vdd))
let mos[85] = abs(v(xb.enb) - v(xb.ng))
let mos[86] = abs(v(xb.enb) - v(vdd))
let mos[87] = abs(v(xb.ng) - v(vdd))
let mos[88] = abs(v(xb.ng) - v(xb.enb))
let mos[89] = abs(v(xb.ng) - 0)
let mos[90] = abs(v(xb.ng) - 0)
let mos[91] = abs(v(xb.enb) - 0)
let mos[92] = abs(v(xb.enb) - 0)
let mos[93] = abs(v(xb.rce) - v(xb.ng))
let mos[94] = abs(v(xb.rce) - 0)
let mos[95] = abs(v(xb.rce) - 0)
let mos[96] = abs(v(xb.ng) - 0)
let mos[97] = abs(v(xb.ng) - 0)
let mos[98] = abs(v(xb.pd) - v(vcc))
let mos[99] = abs(v(xb.pd) - v(vcc))
let mos[100] = abs(v(xb.pd) - v(vcc))
let mos[101] = abs(v(xb.pd) - v(vcc))
let mos[102] = abs(v(vpb) - v(xb.pd))
let mos[103] = abs(v(vpb) - v(vcc))
let mos[104] = abs(v(vpb) - v(vcc))
let mos[105] = abs(v(xb.pd) - v(vcc))
let mos[106] = abs(v(xb.pd) - v(vcc))
let mos[107] = abs(v(xb.xvp.s1) - v(xb.ng))
let mos[108] = abs(v(xb.xvp.s1) - 0)
let mos[109] = abs(v(xb.xvp.s1) - 0)
let mos[110] = abs(v(xb.ng) - 0)
let mos[111] = abs(v(xb.ng) - 0)
let mos[112] = abs(v(xb.xvp.s2) - v(xb.ng))
let mos[113] = abs(v(xb.xvp.s2) - 0)
let mos[114] = abs(v(xb.xvp.s2) - 0)
let mos[115] = abs(v(xb.ng) - 0)
let mos[116] = abs(v(xb.ng) - 0)
let mos[117] = abs(v(vhi) - v(xb.pd))
let mos[118] = abs(v(vhi) - v(vcc))
let mos[119] = abs(v(vhi) - v(vcc))
let mos[120] = abs(v(xb.pd) - v(vcc))
let mos[121] = abs(v(xb.pd) - v(vcc))
let mos[122] = abs(v(xb.xvi.s1) - v(xb.ng))
let mos[123] = abs(v(xb.xvi.s1) - 0)
let mos[124] = abs(v(xb.xvi.s1) - 0)
let mos[125] = abs(v(xb.ng) - 0)
let mos[126] = abs(v(xb.ng) - 0)
let mos[127] = abs(v(xb.xvi.s2) - v(xb.ng))
let mos[128] = abs(v(xb.xvi.s2) - 0)
let mos[129] = abs(v(xb.xvi.s2) - 0)
let mos[130] = abs(v(xb.ng) - 0)
let mos[131] = abs(v(xb.ng) - 0)
let mos[132] = abs(v(xc.enb) - 0)
let mos[133] = abs(v(xc.enb) - v(vdd))
let mos[134] = abs(v(xc.enb) - v(vdd))
let mos[135] = abs(0 - v(vdd))
let mos[136] = abs(0 - v(vdd))
let mos[137] = abs(v(xc.enb) - 0)
let mos[138] = abs(v(xc.enb) - 0)
let mos[139] = abs(v(xc.enb) - 0)
let mos[140] = abs(v(nbias) - 0)
let mos[141] = abs(v(nbias) - v(xc.ng))
let mos[142] = abs(v(nbias) - 0)
let mos[143] = abs(0 - v(xc.ng))
let mos[144] = abs(v(xc.ng) - 0)
let mos[145] = abs(v(nbias) - v(xc.enb))
let mos[146] = abs(v(nbias) - v(xc.ng))
let mos[147] = abs(v(nbias) - v(vdd))
let mos[148] = abs(v(xc.enb) - v(xc.ng))
let mos[149] = abs(v(xc.enb) - v(vdd))
let mos[150] = abs(v(xc.ng) - v(vdd))
let mos[151] = abs(v(xc.ng) - v(xc.enb))
let mos[152] = abs(v(xc.ng) - 0)
let mos[153] = abs(v(xc.ng) - 0)
let mos[154] = abs(v(xc.enb) - 0)
let mos[155] = abs(v(xc.enb) - 0)
let mos[156] = abs(v(xc.rce) - v(xc.ng))
let mos[157] = abs(v(xc.rce) - 0)
let mos[158] = abs(v(xc.rce) - 0)
let mos[159] = abs(v(xc.ng) - 0)
let mos[160] = abs(v(xc.ng) - 0)
let mos[161] = abs(v(xc.pd) - v(vcc))
let mos[162] = abs(v(xc.pd) - v(vcc))
let mos[163] = abs(v(xc.pd) - v(vcc))
let mos[164] = abs(v(xc.pd) - v(vcc))
let mos[165] = abs(v(vpc) - v(xc.pd))
let mos[166] = abs(v(vpc) - v(vcc))
let mos[167] = abs(v(vpc) - v(vcc))
let mos[168] = abs(v(xc.pd) - v(vcc))
let mos[169] = abs(v(xc.pd) - v(vcc))
let mos[170] = abs(v(xc.xvp.s1) - v(xc.ng))
let mos[171] = abs(v(xc.xvp.s1) - 0)
let mos[172] = abs(v(xc.xvp.s1) - 0)
let mos[173] = abs(v(xc.ng) - 0)
let mos[174] = abs(v(xc.ng) - 0)
let mos[175] = abs(v(xc.xvp.s2) - v(xc.ng))
let mos[176] = abs(v(xc.xvp.s2) - 0)
let mos[177] = abs(v(xc.xvp.s2) - 0)
let mos[178] = abs(v(xc.ng) - 0)
let mos[179] = abs(v(xc.ng) - 0)
let mos[180] = abs(v(vlo) - v(xc.pd))
let mos[181] = abs(v(vlo) - v(vcc))
let mos[182] = abs(v(vlo) - v(vcc))
let mos[183] = abs(v(xc.pd) - v(vcc))
let mos[184] = abs(v(xc.pd) - v(vcc))
let mos[185] = abs(v(xc.xvi.s1) - v(xc.ng))
let mos[186] = abs(v(xc.xvi.s1) - 0)
let mos[187] = abs(v(xc.xvi.s1) - 0)
let mos[188] = abs(v(xc.ng) - 0)
let mos[189] = abs(v(xc.ng) - 0)
let mos[190] = abs(v(xc.xvi.s2) - v(xc.ng))
let mos[191] = abs(v(xc.xvi.s2) - 0)
let mos[192] = abs(v(xc.xvi.s2) - 0)
let mos[193] = abs(v(xc.ng) - 0)
let mos[194] = abs(v(xc.ng) - 0)
let mos[195] = abs(v(xd.enb) - 0)
let mos[196] = abs(v(xd.enb) - v(vdd))
let mos[197] = abs(v(xd.enb) - v(vdd))
let mos[198] = abs(0 - v(vdd))
let mos[199] = abs(0 - v(vdd))
let mos[200] = abs(v(xd.enb) - 0)
let mos[201] = abs(v(xd.enb) - 0)
let mos[202] = abs(v(xd.enb) - 0)
let mos[203] = abs(v(nbias) - 0)
let mos[204] = abs(v(nbias) - v(xd.ng))
let mos[205] = abs(v(nbias) - 0)
let mos[206] = abs(0 - v(xd.ng))
let mos[207] = abs(v(xd.ng) - 0)
let mos[208] = abs(v(nbias) - v(xd.enb))
let mos[209] = abs(v(nbias) - v(xd.ng))
let mos[210] = abs(v(nbias) - v(vdd))
let mos[211] = abs(v(xd.enb) - v(xd.ng))
let mos[212] = abs(v(xd.enb) - v(vdd))
let mos[213] = abs(v(xd.ng) - v(vdd))
let mos[214] = abs(v(xd.ng) - v(xd.enb))
let mos[215] = abs(v(xd.ng) - 0)
let mos[216] = abs(v(xd.ng) - 0)
let mos[217] = abs(v(xd.enb) - 0)
let mos[218] = abs(v(xd.enb) - 0)
let mos[219] = abs(v(xd.rce) - v(xd.ng))
let mos[220] = abs(v(xd.rce) - 0)
let mos[221] = abs(v(xd.rce) - 0)
let mos[222] = abs(v(xd.ng) - 0)
let mos[223] = abs(v(xd.ng) - 0)
let mos[224] = abs(v(xd.pd) - v(vcc))
let mos[225] = abs(v(xd.pd) - v(vcc))
let mos[226] = abs(v(xd.pd) - v(vcc))
let mos[227] = abs(v(xd.pd) - v(vcc))
let mos[228] = abs(v(vpd) - v(xd.pd))
let mos[229] = abs(v(vpd) - v(vcc))
let mos[230] = abs(v(vpd) - v(vcc))
let mos[231] = abs(v(xd.pd) - v(vcc))
let mos[232] = abs(v(xd.pd) - v(vcc))
let mos[233] = abs(v(xd.xvp.s1) - v(xd.ng))
let mos[234] = abs(v(xd.xvp.s1) - 0)
let mos[235] = abs(v(xd.xvp.s1) - 0)
let mos[236] = abs(v(xd.ng) - 0)
let mos[237] = abs(v(xd.ng) - 0)
let mos[238] = abs(v(xd.xvp.s2) - v(xd.ng))
let mos[239] = abs(v(xd.xvp.s2) - 0)
let mos[240] = abs(v(xd.xvp.s2) - 0)
let mos[241] = abs(v(xd.ng) - 0)
let mos[242] = abs(v(xd.ng) - 0)
let mos[243] = abs(v(vhi) - v(xd.pd))
let mos[244] = abs(v(vhi) - v(vcc))
let mos[245] = abs(v(vhi) - v(vcc))
let mos[246] = abs(v(xd.pd) - v(vcc))
let mos[247] = abs(v(xd.pd) - v(vcc))
let mos[248] = abs(v(xd.xvi.s1) - v(xd.ng))
let mos[249] = abs(v(xd.xvi.s1) - 0)
let mos[250] = abs(v(xd.xvi.s1) - 0)
let mos[251] = abs(v(xd.ng) - 0)
let mos[252] = abs(v(xd.ng) - 0)
let mos[253] = abs(v(xd.xvi.s2) - v(xd.ng))
let mos[254] = abs(v(xd.xvi.s2) - 0)
let mos[255] = abs(v(xd.xvi.s2) - 0)
let mos[256] = abs(v(xd.ng) - 0)
let mos[257] = abs(v(xd.ng) - 0)

let vce_max_v = vecmax(vce)
let vbc_max_v = vecmax(vbc)
let mos_max_v = vecmax(mos)
let vcc_ma = -1000*i(vcc)/4
print vce_max_v vbc_max_v mos_max_v vcc_ma
.endc
