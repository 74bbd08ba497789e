* alexander_pd operating point with the clock high and low

vcc vcc 0 {vcc}
vhi hi 0 {vcc}
vlo lo 0 {vcc-0.3}
vch ch 0 {vcc-0.85}
vcl cl 0 {vcc-1.15}

* bias reference, 0.3 V over rppd like the bias block
vref rref 0 0.3
xrref rref rsense 0 rppd w=1e-6 l=11.27e-6 m=1 b=0
vsense rsense 0 0
fref 0 nbias vsense 1
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1

xa hi lo lo hi hi lo hi lo ch cl uap uan dap dan nbias vcc 0 alexander_pd
xb hi lo lo hi hi lo hi lo cl ch ubp ubn dbp dbn nbias vcc 0 alexander_pd

.control
op
let vce = vector(128)
let vbc = vector(128)
let mos = vector(100)
let vce[0] = v(vcc) - v(xa.e0fp)
let vbc[0] = v(lo) - v(vcc)
let vce[1] = v(vcc) - v(xa.e0fn)
let vbc[1] = v(hi) - v(vcc)
let vce[2] = v(vcc) - v(xa.e1fp)
let vbc[2] = v(hi) - v(vcc)
let vce[3] = v(vcc) - v(xa.e1fn)
let vbc[3] = v(lo) - v(vcc)
let vce[4] = v(xa.upap) - v(xa.xupa.l)
let vbc[4] = v(hi) - v(xa.upap)
let vce[5] = v(xa.upan) - v(xa.xupa.l)
let vbc[5] = v(lo) - v(xa.upan)
let vce[6] = v(xa.upan) - v(xa.xupa.r)
let vbc[6] = v(hi) - v(xa.upan)
let vce[7] = v(xa.upap) - v(xa.xupa.r)
let vbc[7] = v(lo) - v(xa.upap)
let vce[8] = v(xa.xupa.l) - v(xa.xupa.t)
let vbc[8] = v(xa.e0fp) - v(xa.xupa.l)
let vce[9] = v(xa.xupa.r) - v(xa.xupa.t)
let vbc[9] = v(xa.e0fn) - v(xa.xupa.r)
let vce[10] = v(xa.dnap) - v(xa.xdna.l)
let vbc[10] = v(hi) - v(xa.dnap)
let vce[11] = v(xa.dnan) - v(xa.xdna.l)
let vbc[11] = v(lo) - v(xa.dnan)
let vce[12] = v(xa.dnan) - v(xa.xdna.r)
let vbc[12] = v(hi) - v(xa.dnan)
let vce[13] = v(xa.dnap) - v(xa.xdna.r)
let vbc[13] = v(lo) - v(xa.dnap)
let vce[14] = v(xa.xdna.l) - v(xa.xdna.t)
let vbc[14] = v(xa.e0fp) - v(xa.xdna.l)
let vce[15] = v(xa.xdna.r) - v(xa.xdna.t)
let vbc[15] = v(xa.e0fn) - v(xa.xdna.r)
let vce[16] = v(xa.upbp) - v(xa.xupb.l)
let vbc[16] = v(hi) - v(xa.upbp)
let vce[17] = v(xa.upbn) - v(xa.xupb.l)
let vbc[17] = v(lo) - v(xa.upbn)
let vce[18] = v(xa.upbn) - v(xa.xupb.r)
let vbc[18] = v(hi) - v(xa.upbn)
let vce[19] = v(xa.upbp) - v(xa.xupb.r)
let vbc[19] = v(lo) - v(xa.upbp)
let vce[20] = v(xa.xupb.l) - v(xa.xupb.t)
let vbc[20] = v(xa.e1fp) - v(xa.xupb.l)
let vce[21] = v(xa.xupb.r) - v(xa.xupb.t)
let vbc[21] = v(xa.e1fn) - v(xa.xupb.r)
let vce[22] = v(xa.dnbp) - v(xa.xdnb.l)
let vbc[22] = v(hi) - v(xa.dnbp)
let vce[23] = v(xa.dnbn) - v(xa.xdnb.l)
let vbc[23] = v(lo) - v(xa.dnbn)
let vce[24] = v(xa.dnbn) - v(xa.xdnb.r)
let vbc[24] = v(hi) - v(xa.dnbn)
let vce[25] = v(xa.dnbp) - v(xa.xdnb.r)
let vbc[25] = v(lo) - v(xa.dnbp)
let vce[26] = v(xa.xdnb.l) - v(xa.xdnb.t)
let vbc[26] = v(xa.e1fp) - v(xa.xdnb.l)
let vce[27] = v(xa.xdnb.r) - v(xa.xdnb.t)
let vbc[27] = v(xa.e1fn) - v(xa.xdnb.r)
let vce[28] = v(xa.upa_ln) - v(xa.xlupa.l)
let vbc[28] = v(xa.upap) - v(xa.upa_ln)
let vce[29] = v(xa.upa_lp) - v(xa.xlupa.l)
let vbc[29] = v(xa.upan) - v(xa.upa_lp)
let vce[30] = v(xa.upa_ln) - v(xa.xlupa.r)
let vbc[30] = v(xa.upa_lp) - v(xa.upa_ln)
let vce[31] = v(xa.upa_lp) - v(xa.xlupa.r)
let vbc[31] = v(xa.upa_ln) - v(xa.upa_lp)
let vce[32] = v(xa.xlupa.l) - v(xa.xlupa.t)
let vbc[32] = v(cl) - v(xa.xlupa.l)
let vce[33] = v(xa.xlupa.r) - v(xa.xlupa.t)
let vbc[33] = v(ch) - v(xa.xlupa.r)
let vce[34] = v(xa.dna_ln) - v(xa.xldna.l)
let vbc[34] = v(xa.dnap) - v(xa.dna_ln)
let vce[35] = v(xa.dna_lp) - v(xa.xldna.l)
let vbc[35] = v(xa.dnan) - v(xa.dna_lp)
let vce[36] = v(xa.dna_ln) - v(xa.xldna.r)
let vbc[36] = v(xa.dna_lp) - v(xa.dna_ln)
let vce[37] = v(xa.dna_lp) - v(xa.xldna.r)
let vbc[37] = v(xa.dna_ln) - v(xa.dna_lp)
let vce[38] = v(xa.xldna.l) - v(xa.xldna.t)
let vbc[38] = v(cl) - v(xa.xldna.l)
let vce[39] = v(xa.xldna.r) - v(xa.xldna.t)
let vbc[39] = v(ch) - v(xa.xldna.r)
let vce[40] = v(xa.upb_ln) - v(xa.xlupb.l)
let vbc[40] = v(xa.upbp) - v(xa.upb_ln)
let vce[41] = v(xa.upb_lp) - v(xa.xlupb.l)
let vbc[41] = v(xa.upbn) - v(xa.upb_lp)
let vce[42] = v(xa.upb_ln) - v(xa.xlupb.r)
let vbc[42] = v(xa.upb_lp) - v(xa.upb_ln)
let vce[43] = v(xa.upb_lp) - v(xa.xlupb.r)
let vbc[43] = v(xa.upb_ln) - v(xa.upb_lp)
let vce[44] = v(xa.xlupb.l) - v(xa.xlupb.t)
let vbc[44] = v(ch) - v(xa.xlupb.l)
let vce[45] = v(xa.xlupb.r) - v(xa.xlupb.t)
let vbc[45] = v(cl) - v(xa.xlupb.r)
let vce[46] = v(xa.dnb_ln) - v(xa.xldnb.l)
let vbc[46] = v(xa.dnbp) - v(xa.dnb_ln)
let vce[47] = v(xa.dnb_lp) - v(xa.xldnb.l)
let vbc[47] = v(xa.dnbn) - v(xa.dnb_lp)
let vce[48] = v(xa.dnb_ln) - v(xa.xldnb.r)
let vbc[48] = v(xa.dnb_lp) - v(xa.dnb_ln)
let vce[49] = v(xa.dnb_lp) - v(xa.xldnb.r)
let vbc[49] = v(xa.dnb_ln) - v(xa.dnb_lp)
let vce[50] = v(xa.xldnb.l) - v(xa.xldnb.t)
let vbc[50] = v(ch) - v(xa.xldnb.l)
let vce[51] = v(xa.xldnb.r) - v(xa.xldnb.t)
let vbc[51] = v(cl) - v(xa.xldnb.r)
let vce[52] = v(uan) - v(xa.xmup.l)
let vbc[52] = v(xa.upa_lp) - v(uan)
let vce[53] = v(uap) - v(xa.xmup.l)
let vbc[53] = v(xa.upa_ln) - v(uap)
let vce[54] = v(uan) - v(xa.xmup.r)
let vbc[54] = v(xa.upb_lp) - v(uan)
let vce[55] = v(uap) - v(xa.xmup.r)
let vbc[55] = v(xa.upb_ln) - v(uap)
let vce[56] = v(xa.xmup.l) - v(xa.xmup.t)
let vbc[56] = v(ch) - v(xa.xmup.l)
let vce[57] = v(xa.xmup.r) - v(xa.xmup.t)
let vbc[57] = v(cl) - v(xa.xmup.r)
let vce[58] = v(dan) - v(xa.xmdn.l)
let vbc[58] = v(xa.dna_lp) - v(dan)
let vce[59] = v(dap) - v(xa.xmdn.l)
let vbc[59] = v(xa.dna_ln) - v(dap)
let vce[60] = v(dan) - v(xa.xmdn.r)
let vbc[60] = v(xa.dnb_lp) - v(dan)
let vce[61] = v(dap) - v(xa.xmdn.r)
let vbc[61] = v(xa.dnb_ln) - v(dap)
let vce[62] = v(xa.xmdn.l) - v(xa.xmdn.t)
let vbc[62] = v(ch) - v(xa.xmdn.l)
let vce[63] = v(xa.xmdn.r) - v(xa.xmdn.t)
let vbc[63] = v(cl) - v(xa.xmdn.r)
let vce[64] = v(vcc) - v(xb.e0fp)
let vbc[64] = v(lo) - v(vcc)
let vce[65] = v(vcc) - v(xb.e0fn)
let vbc[65] = v(hi) - v(vcc)
let vce[66] = v(vcc) - v(xb.e1fp)
let vbc[66] = v(hi) - v(vcc)
let vce[67] = v(vcc) - v(xb.e1fn)
let vbc[67] = v(lo) - v(vcc)
let vce[68] = v(xb.upap) - v(xb.xupa.l)
let vbc[68] = v(hi) - v(xb.upap)
let vce[69] = v(xb.upan) - v(xb.xupa.l)
let vbc[69] = v(lo) - v(xb.upan)
let vce[70] = v(xb.upan) - v(xb.xupa.r)
let vbc[70] = v(hi) - v(xb.upan)
let vce[71] = v(xb.upap) - v(xb.xupa.r)
let vbc[71] = v(lo) - v(xb.upap)
let vce[72] = v(xb.xupa.l) - v(xb.xupa.t)
let vbc[72] = v(xb.e0fp) - v(xb.xupa.l)
let vce[73] = v(xb.xupa.r) - v(xb.xupa.t)
let vbc[73] = v(xb.e0fn) - v(xb.xupa.r)
let vce[74] = v(xb.dnap) - v(xb.xdna.l)
let vbc[74] = v(hi) - v(xb.dnap)
let vce[75] = v(xb.dnan) - v(xb.xdna.l)
let vbc[75] = v(lo) - v(xb.dnan)
let vce[76] = v(xb.dnan) - v(xb.xdna.r)
let vbc[76] = v(hi) - v(xb.dnan)
let vce[77] = v(xb.dnap) - v(xb.xdna.r)
let vbc[77] = v(lo) - v(xb.dnap)
let vce[78] = v(xb.xdna.l) - v(xb.xdna.t)
let vbc[78] = v(xb.e0fp) - v(xb.xdna.l)
let vce[79] = v(xb.xdna.r) - v(xb.xdna.t)
let vbc[79] = v(xb.e0fn) - v(xb.xdna.r)
let vce[80] = v(xb.upbp) - v(xb.xupb.l)
let vbc[80] = v(hi) - v(xb.upbp)
let vce[81] = v(xb.upbn) - v(xb.xupb.l)
let vbc[81] = v(lo) - v(xb.upbn)
let vce[82] = v(xb.upbn) - v(xb.xupb.r)
let vbc[82] = v(hi) - v(xb.upbn)
let vce[83] = v(xb.upbp) - v(xb.xupb.r)
let vbc[83] = v(lo) - v(xb.upbp)
let vce[84] = v(xb.xupb.l) - v(xb.xupb.t)
let vbc[84] = v(xb.e1fp) - v(xb.xupb.l)
let vce[85] = v(xb.xupb.r) - v(xb.xupb.t)
let vbc[85] = v(xb.e1fn) - v(xb.xupb.r)
let vce[86] = v(xb.dnbp) - v(xb.xdnb.l)
let vbc[86] = v(hi) - v(xb.dnbp)
let vce[87] = v(xb.dnbn) - v(xb.xdnb.l)
let vbc[87] = v(lo) - v(xb.dnbn)
let vce[88] = v(xb.dnbn) - v(xb.xdnb.r)
let vbc[88] = v(hi) - v(xb.dnbn)
let vce[89] = v(xb.dnbp) - v(xb.xdnb.r)
let vbc[89] = v(lo) - v(xb.dnbp)
let vce[90] = v(xb.xdnb.l) - v(xb.xdnb.t)
let vbc[90] = v(xb.e1fp) - v(xb.xdnb.l)
let vce[91] = v(xb.xdnb.r) - v(xb.xdnb.t)
let vbc[91] = v(xb.e1fn) - v(xb.xdnb.r)
let vce[92] = v(xb.upa_ln) - v(xb.xlupa.l)
let vbc[92] = v(xb.upap) - v(xb.upa_ln)
let vce[93] = v(xb.upa_lp) - v(xb.xlupa.l)
let vbc[93] = v(xb.upan) - v(xb.upa_lp)
let vce[94] = v(xb.upa_ln) - v(xb.xlupa.r)
let vbc[94] = v(xb.upa_lp) - v(xb.upa_ln)
let vce[95] = v(xb.upa_lp) - v(xb.xlupa.r)
let vbc[95] = v(xb.upa_ln) - v(xb.upa_lp)
let vce[96] = v(xb.xlupa.l) - v(xb.xlupa.t)
let vbc[96] = v(ch) - v(xb.xlupa.l)
let vce[97] = v(xb.xlupa.r) - v(xb.xlupa.t)
let vbc[97] = v(cl) - v(xb.xlupa.r)
let vce[98] = v(xb.dna_ln) - v(xb.xldna.l)
let vbc[98] = v(xb.dnap) - v(xb.dna_ln)
let vce[99] = v(xb.dna_lp) - v(xb.xldna.l)
let vbc[99] = v(xb.dnan) - v(xb.dna_lp)
let vce[100] = v(xb.dna_ln) - v(xb.xldna.r)
let vbc[100] = v(xb.dna_lp) - v(xb.dna_ln)
let vce[101] = v(xb.dna_lp) - v(xb.xldna.r)
let vbc[101] = v(xb.dna_ln) - v(xb.dna_lp)
let vce[102] = v(xb.xldna.l) - v(xb.xldna.t)
let vbc[102] = v(ch) - v(xb.xldna.l)
let vce[103] = v(xb.xldna.r) - v(xb.xldna.t)
let vbc[103] = v(cl) - v(xb.xldna.r)
let vce[104] = v(xb.upb_ln) - v(xb.xlupb.l)
let vbc[104] = v(xb.upbp) - v(xb.upb_ln)
let vce[105] = v(xb.upb_lp) - v(xb.xlupb.l)
let vbc[105] = v(xb.upbn) - v(xb.upb_lp)
let vce[106] = v(xb.upb_ln) - v(xb.xlupb.r)
let vbc[106] = v(xb.upb_lp) - v(xb.upb_ln)
let vce[107] = v(xb.upb_lp) - v(xb.xlupb.r)
let vbc[107] = v(xb.upb_ln) - v(xb.upb_lp)
let vce[108] = v(xb.xlupb.l) - v(xb.xlupb.t)
let vbc[108] = v(cl) - v(xb.xlupb.l)
let vce[109] = v(xb.xlupb.r) - v(xb.xlupb.t)
let vbc[109] = v(ch) - v(xb.xlupb.r)
let vce[110] = v(xb.dnb_ln) - v(xb.xldnb.l)
let vbc[110] = v(xb.dnbp) - v(xb.dnb_ln)
let vce[111] = v(xb.dnb_lp) - v(xb.xldnb.l)
let vbc[111] = v(xb.dnbn) - v(xb.dnb_lp)
let vce[112] = v(xb.dnb_ln) - v(xb.xldnb.r)
let vbc[112] = v(xb.dnb_lp) - v(xb.dnb_ln)
let vce[113] = v(xb.dnb_lp) - v(xb.xldnb.r)
let vbc[113] = v(xb.dnb_ln) - v(xb.dnb_lp)
let vce[114] = v(xb.xldnb.l) - v(xb.xldnb.t)
let vbc[114] = v(cl) - v(xb.xldnb.l)
let vce[115] = v(xb.xldnb.r) - v(xb.xldnb.t)
let vbc[115] = v(ch) - v(xb.xldnb.r)
let vce[116] = v(ubn) - v(xb.xmup.l)
let vbc[116] = v(xb.upa_lp) - v(ubn)
let vce[117] = v(ubp) - v(xb.xmup.l)
let vbc[117] = v(xb.upa_ln) - v(ubp)
let vce[118] = v(ubn) - v(xb.xmup.r)
let vbc[118] = v(xb.upb_lp) - v(ubn)
let vce[119] = v(ubp) - v(xb.xmup.r)
let vbc[119] = v(xb.upb_ln) - v(ubp)
let vce[120] = v(xb.xmup.l) - v(xb.xmup.t)
let vbc[120] = v(cl) - v(xb.xmup.l)
let vce[121] = v(xb.xmup.r) - v(xb.xmup.t)
let vbc[121] = v(ch) - v(xb.xmup.r)
let vce[122] = v(dbn) - v(xb.xmdn.l)
let vbc[122] = v(xb.dna_lp) - v(dbn)
let vce[123] = v(dbp) - v(xb.xmdn.l)
let vbc[123] = v(xb.dna_ln) - v(dbp)
let vce[124] = v(dbn) - v(xb.xmdn.r)
let vbc[124] = v(xb.dnb_lp) - v(dbn)
let vce[125] = v(dbp) - v(xb.xmdn.r)
let vbc[125] = v(xb.dnb_ln) - v(dbp)
let vce[126] = v(xb.xmdn.l) - v(xb.xmdn.t)
let vbc[126] = v(cl) - v(xb.xmdn.l)
let vce[127] = v(xb.xmdn.r) - v(xb.xmdn.t)
let vbc[127] = v(ch) - v(xb.xmdn.r)

* every pair of mos terminals
let mos[0] = abs(v(xa.xupa.t) - v(nbias))
let mos[1] = abs(v(xa.xupa.t) - 0)
let mos[2] = abs(v(xa.xupa.t) - 0)
let mos[3] = abs(v(nbias) - 0)
let mos[4] = abs(v(nbias) - 0)
let mos[5] = abs(v(xa.xdna.t) - v(nbias))
let mos[6] = abs(v(xa.xdna.t) - 0)
let mos[7] = abs(v(xa.xdna.t) - 0)
let mos[8] = abs(v(nbias) - 0)
let mos[9] = abs(v(nbias) - 0)
let mos[10] = abs(v(xa.xupb.t) - v(nbias))
let mos[11] = abs(v(xa.xupb.t) - 0)
let mos[12] = abs(v(xa.xupb.t) - 0)
let mos[13] = abs(v(nbias) - 0)
let mos[14] = abs(v(nbias) - 0)
let mos[15] = abs(v(xa.xdnb.t) - v(nbias))
let mos[16] = abs(v(xa.xdnb.t) - 0)
let mos[17] = abs(v(xa.xdnb.t) - 0)
let mos[18] = abs(v(nbias) - 0)
let mos[19] = abs(v(nbias) - 0)
let mos[20] = abs(v(xa.xlupa.t) - v(nbias))
let mos[21] = abs(v(xa.xlupa.t) - 0)
let mos[22] = abs(v(xa.xlupa.t) - 0)
let mos[23] = abs(v(nbias) - 0)
let mos[24] = abs(v(nbias) - 0)
let mos[25] = abs(v(xa.xldna.t) - v(nbias))
let mos[26] = abs(v(xa.xldna.t) - 0)
let mos[27] = abs(v(xa.xldna.t) - 0)
let mos[28] = abs(v(nbias) - 0)
let mos[29] = abs(v(nbias) - 0)
let mos[30] = abs(v(xa.xlupb.t) - v(nbias))
let mos[31] = abs(v(xa.xlupb.t) - 0)
let mos[32] = abs(v(xa.xlupb.t) - 0)
let mos[33] = abs(v(nbias) - 0)
let mos[34] = abs(v(nbias) - 0)
let mos[35] = abs(v(xa.xldnb.t) - v(nbias))
let mos[36] = abs(v(xa.xldnb.t) - 0)
let mos[37] = abs(v(xa.xldnb.t) - 0)
let mos[38] = abs(v(nbias) - 0)
let mos[39] = abs(v(nbias) - 0)
let mos[40] = abs(v(xa.xmup.t) - v(nbias))
let mos[41] = abs(v(xa.xmup.t) - 0)
let mos[42] = abs(v(xa.xmup.t) - 0)
let mos[43] = abs(v(nbias) - 0)
let mos[44] = abs(v(nbias) - 0)
let mos[45] = abs(v(xa.xmdn.t) - v(nbias))
let mos[46] = abs(v(xa.xmdn.t) - 0)
let mos[47] = abs(v(xa.xmdn.t) - 0)
let mos[48] = abs(v(nbias) - 0)
let mos[49] = abs(v(nbias) - 0)
let mos[50] = abs(v(xb.xupa.t) - v(nbias))
let mos[51] = abs(v(xb.xupa.t) - 0)
let mos[52] = abs(v(xb.xupa.t) - 0)
let mos[53] = abs(v(nbias) - 0)
let mos[54] = abs(v(nbias) - 0)
let mos[55] = abs(v(xb.xdna.t) - v(nbias))
let mos[56] = abs(v(xb.xdna.t) - 0)
let mos[57] = abs(v(xb.xdna.t) - 0)
let mos[58] = abs(v(nbias) - 0)
let mos[59] = abs(v(nbias) - 0)
let mos[60] = abs(v(xb.xupb.t) - v(nbias))
let mos[61] = abs(v(xb.xupb.t) - 0)
let mos[62] = abs(v(xb.xupb.t) - 0)
let mos[63] = abs(v(nbias) - 0)
let mos[64] = abs(v(nbias) - 0)
let mos[65] = abs(v(xb.xdnb.t) - v(nbias))
let mos[66] = abs(v(xb.xdnb.t) - 0)
let mos[67] = abs(v(xb.xdnb.t) - 0)
let mos[68] = abs(v(nbias) - 0)
let mos[69] = abs(v(nbias) - 0)
let mos[70] = abs(v(xb.xlupa.t) - v(nbias))
let mos[71] = abs(v(xb.xlupa.t) - 0)
let mos[72] = abs(v(xb.xlupa.t) - 0)
let mos[73] = abs(v(nbias) - 0)
let mos[74] = abs(v(nbias) - 0)
let mos[75] = abs(v(xb.xldna.t) - v(nbias))
let mos[76] = abs(v(xb.xldna.t) - 0)
let mos[77] = abs(v(xb.xldna.t) - 0)
let mos[78] = abs(v(nbias) - 0)
let mos[79] = abs(v(nbias) - 0)
let mos[80] = abs(v(xb.xlupb.t) - v(nbias))
let mos[81] = abs(v(xb.xlupb.t) - 0)
let mos[82] = abs(v(xb.xlupb.t) - 0)
let mos[83] = abs(v(nbias) - 0)
let mos[84] = abs(v(nbias) - 0)
let mos[85] = abs(v(xb.xldnb.t) - v(nbias))
let mos[86] = abs(v(xb.xldnb.t) - 0)
let mos[87] = abs(v(xb.xldnb.t) - 0)
let mos[88] = abs(v(nbias) - 0)
let mos[89] = abs(v(nbias) - 0)
let mos[90] = abs(v(xb.xmup.t) - v(nbias))
let mos[91] = abs(v(xb.xmup.t) - 0)
let mos[92] = abs(v(xb.xmup.t) - 0)
let mos[93] = abs(v(nbias) - 0)
let mos[94] = abs(v(nbias) - 0)
let mos[95] = abs(v(xb.xmdn.t) - v(nbias))
let mos[96] = abs(v(xb.xmdn.t) - 0)
let mos[97] = abs(v(xb.xmdn.t) - 0)
let mos[98] = abs(v(nbias) - 0)
let mos[99] = abs(v(nbias) - 0)

let vce_max_v = vecmax(vce)
let vbc_max_v = vecmax(vbc)
let mos_max_v = vecmax(mos)
let vcc_ma = -1000*i(vcc)/2
print vce_max_v vbc_max_v mos_max_v vcc_ma
.endc
