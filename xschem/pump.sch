v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -960 0 0 {name=p1 lab=upp}
C {devices/ipin.sym} -600 -920 0 0 {name=p2 lab=upn}
C {devices/ipin.sym} -600 -880 0 0 {name=p3 lab=dnp}
C {devices/ipin.sym} -600 -840 0 0 {name=p4 lab=dnn}
C {devices/ipin.sym} -600 -800 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -600 -760 0 0 {name=p6 lab=vp}
C {devices/iopin.sym} -600 -720 0 0 {name=p7 lab=vi}
C {devices/iopin.sym} -600 -680 0 0 {name=p8 lab=vctl}
C {devices/ipin.sym} -600 -640 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} -600 -600 0 0 {name=p10 lab=vcc}
C {devices/iopin.sym} -600 -560 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -600 -520 0 0 {name=p12 lab=vss}
T {each branch: pmos source of Icp, sink 1 on unless up, sink 2 on with dn} -600 -1200 0 0 0.2 0.2 {}
T {dumped current goes to vctl, so vctl carries the same current either way} -600 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -800 0 0 {name=QF0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=ufp_e}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vss}
T {follower to switch level} 40 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -600 0 0 {name=RF0 w=1e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l5 sig_type=std_logic lab=ufp_e}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l6 sig_type=std_logic lab=ufp}
T {150 mV lower, so an idle switch emitter stays under 1.32 V} 40 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -400 0 0 {name=RG0 w=1e-6 l=28.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l7 sig_type=std_logic lab=ufp}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l8 sig_type=std_logic lab=vss}
T {7.5k, 0.2 mA} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -800 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l10 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l11 sig_type=std_logic lab=ufn_e}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 220 -600 0 0 {name=RF1 w=1e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l13 sig_type=std_logic lab=ufn_e}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l14 sig_type=std_logic lab=ufn}
C {sg13g2_pr/rppd.sym} 220 -400 0 0 {name=RG1 w=1e-6 l=28.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l15 sig_type=std_logic lab=ufn}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -800 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l18 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l19 sig_type=std_logic lab=dfp_e}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 -600 0 0 {name=RF2 w=1e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l21 sig_type=std_logic lab=dfp_e}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l22 sig_type=std_logic lab=dfp}
C {sg13g2_pr/rppd.sym} 420 -400 0 0 {name=RG2 w=1e-6 l=28.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l23 sig_type=std_logic lab=dfp}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -800 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l25 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l26 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l27 sig_type=std_logic lab=dfn_e}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 620 -600 0 0 {name=RF3 w=1e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l29 sig_type=std_logic lab=dfn_e}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l30 sig_type=std_logic lab=dfn}
C {sg13g2_pr/rppd.sym} 620 -400 0 0 {name=RG3 w=1e-6 l=28.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l31 sig_type=std_logic lab=dfn}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -800 0 0 {name=QFR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l33 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l34 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l35 sig_type=std_logic lab=rf_e}
C {devices/lab_pin.sym} 820 -800 0 1 {name=l36 sig_type=std_logic lab=vss}
T {replica of a high switch base} 840 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -600 0 0 {name=RFR w=1e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l37 sig_type=std_logic lab=rf_e}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l38 sig_type=std_logic lab=rf}
C {sg13g2_pr/rppd.sym} 820 -400 0 0 {name=RGR w=1e-6 l=28.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l39 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l41 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {en inverter} 1040 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l45 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l46 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=MTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l49 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l50 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l51 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l52 sig_type=std_logic lab=vss}
T {nbias to the pump mirrors} 1240 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -800 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l53 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l54 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l55 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -800 0 0 {name=MTD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l57 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l58 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l60 sig_type=std_logic lab=vss}
T {off: gates to vss} 1640 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MR l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l61 sig_type=std_logic lab=rce}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l62 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {half unit, 50 uA} 2040 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -600 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l65 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l66 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l67 sig_type=std_logic lab=rce}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {cascode at switch level, so sinks and reference match} 2040 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MUR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l69 sig_type=std_logic lab=rce}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l70 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {off: emitters to vdd, so the cascodes and switches cut the mirror leakage} 2240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=MPD l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -770 0 1 {name=l73 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l74 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2020 -830 0 1 {name=l75 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2020 -800 0 1 {name=l76 sig_type=std_logic lab=vcc}
T {nwell at vcc} 2040 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPSvp l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l77 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l78 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l79 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l80 sig_type=std_logic lab=vcc}
T {Icp source} 340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qvp1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l81 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} -20 0 0 0 {name=l82 sig_type=std_logic lab=ufp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l83 sig_type=std_logic lab=vp_s1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l84 sig_type=std_logic lab=vss}
T {sink 1, dumped on up} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Qvp2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l85 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l86 sig_type=std_logic lab=ufn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l87 sig_type=std_logic lab=vp_s1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Qvp3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l89 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l90 sig_type=std_logic lab=dfp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l91 sig_type=std_logic lab=vp_s2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l92 sig_type=std_logic lab=vss}
T {sink 2, taken on dn} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qvp4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l93 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 580 0 0 0 {name=l94 sig_type=std_logic lab=dfn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l95 sig_type=std_logic lab=vp_s2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MSvp1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l97 sig_type=std_logic lab=vp_s1}
C {devices/lab_pin.sym} 80 200 0 0 {name=l98 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 120 230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MSvp2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l101 sig_type=std_logic lab=vp_s2}
C {devices/lab_pin.sym} 480 200 0 0 {name=l102 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 520 230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MUvp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 1 {name=l105 sig_type=std_logic lab=vp_s1}
C {devices/lab_pin.sym} 80 400 0 0 {name=l106 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 370 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 400 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MUvp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 1 {name=l109 sig_type=std_logic lab=vp_s2}
C {devices/lab_pin.sym} 480 400 0 0 {name=l110 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 370 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 400 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MPSvi l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l113 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l114 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l115 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l116 sig_type=std_logic lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Qvi1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l117 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 980 0 0 0 {name=l118 sig_type=std_logic lab=ufp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l119 sig_type=std_logic lab=vi_s1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Qvi2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l121 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l122 sig_type=std_logic lab=ufn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l123 sig_type=std_logic lab=vi_s1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Qvi3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l125 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l126 sig_type=std_logic lab=dfp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l127 sig_type=std_logic lab=vi_s2}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Qvi4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l129 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l130 sig_type=std_logic lab=dfn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l131 sig_type=std_logic lab=vi_s2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MSvi1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l133 sig_type=std_logic lab=vi_s1}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l134 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MSvi2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l137 sig_type=std_logic lab=vi_s2}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l138 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MUvi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l141 sig_type=std_logic lab=vi_s1}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l142 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MUvi2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l145 sig_type=std_logic lab=vi_s2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l146 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RP w=2e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l149 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l150 sig_type=std_logic lab=vctl}
T {Rp 1k} 2220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CP model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l151 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l152 sig_type=std_logic lab=vctl}
T {Cp 0.5 pF} 2420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CI model=cap_cmim w=70.7e-6 l=70.7e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l153 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l154 sig_type=std_logic lab=vctl}
T {Ci 30 pF} 2620 -60 0 0 0.2 0.2 {}
