v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -1800 0 0 {name=p1 lab=p0p}
C {devices/ipin.sym} -900 -1760 0 0 {name=p2 lab=p0n}
C {devices/ipin.sym} -900 -1720 0 0 {name=p3 lab=p1p}
C {devices/ipin.sym} -900 -1680 0 0 {name=p4 lab=p1n}
C {devices/ipin.sym} -900 -1640 0 0 {name=p5 lab=p2p}
C {devices/ipin.sym} -900 -1600 0 0 {name=p6 lab=p2n}
C {devices/ipin.sym} -900 -1560 0 0 {name=p7 lab=p3p}
C {devices/ipin.sym} -900 -1520 0 0 {name=p8 lab=p3n}
C {devices/ipin.sym} -900 -1480 0 0 {name=p9 lab=dp}
C {devices/ipin.sym} -900 -1440 0 0 {name=p10 lab=dn}
C {devices/opin.sym} -900 -1400 0 0 {name=p11 lab=upp}
C {devices/opin.sym} -900 -1360 0 0 {name=p12 lab=upn}
C {devices/opin.sym} -900 -1320 0 0 {name=p13 lab=dnp}
C {devices/opin.sym} -900 -1280 0 0 {name=p14 lab=dnn}
C {devices/ipin.sym} -900 -1240 0 0 {name=p15 lab=nbias}
C {devices/iopin.sym} -900 -1200 0 0 {name=p16 lab=vcc}
C {devices/iopin.sym} -900 -1160 0 0 {name=p17 lab=vss}
T {phase followers, one per ring output so that every stage sees the same load} -200 -1900 0 0 0.2 0.2 {}
C {xschem/fd_follower.sym} 0 -1700 0 0 {name=xf0p}
C {devices/lab_pin.sym} -60 -1720 0 0 {name=l1 sig_type=std_logic lab=p0p}
C {devices/lab_pin.sym} -60 -1680 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -1720 0 1 {name=l3 sig_type=std_logic lab=p0_f_p}
C {devices/lab_pin.sym} 0 -1760 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -1640 0 1 {name=l5 sig_type=std_logic lab=vss}
C {xschem/fd_follower.sym} 0 -1540 0 0 {name=xf0n}
C {devices/lab_pin.sym} -60 -1560 0 0 {name=l6 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} -60 -1520 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -1560 0 1 {name=l8 sig_type=std_logic lab=p0_f_n}
C {devices/lab_pin.sym} 0 -1600 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -1480 0 1 {name=l10 sig_type=std_logic lab=vss}
C {xschem/fd_follower.sym} 0 -1380 0 0 {name=xf1p}
C {devices/lab_pin.sym} -60 -1400 0 0 {name=l11 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} -60 -1360 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -1400 0 1 {name=l13 sig_type=std_logic lab=p1_f_p}
C {devices/lab_pin.sym} 0 -1440 0 1 {name=l14 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -1320 0 1 {name=l15 sig_type=std_logic lab=vss}
C {xschem/fd_follower.sym} 0 -1220 0 0 {name=xf1n}
C {devices/lab_pin.sym} -60 -1240 0 0 {name=l16 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} -60 -1200 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -1240 0 1 {name=l18 sig_type=std_logic lab=p1_f_n}
C {devices/lab_pin.sym} 0 -1280 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -1160 0 1 {name=l20 sig_type=std_logic lab=vss}
C {xschem/fd_follower.sym} 0 -1060 0 0 {name=xf2p}
C {devices/lab_pin.sym} -60 -1080 0 0 {name=l21 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} -60 -1040 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -1080 0 1 {name=l23 sig_type=std_logic lab=p2_f_p}
C {devices/lab_pin.sym} 0 -1120 0 1 {name=l24 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -1000 0 1 {name=l25 sig_type=std_logic lab=vss}
C {xschem/fd_follower.sym} 0 -900 0 0 {name=xf2n}
C {devices/lab_pin.sym} -60 -920 0 0 {name=l26 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} -60 -880 0 0 {name=l27 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -920 0 1 {name=l28 sig_type=std_logic lab=p2_f_n}
C {devices/lab_pin.sym} 0 -960 0 1 {name=l29 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -840 0 1 {name=l30 sig_type=std_logic lab=vss}
C {xschem/fd_follower.sym} 0 -740 0 0 {name=xf3p}
C {devices/lab_pin.sym} -60 -760 0 0 {name=l31 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} -60 -720 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -760 0 1 {name=l33 sig_type=std_logic lab=p3_f_p}
C {devices/lab_pin.sym} 0 -800 0 1 {name=l34 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -680 0 1 {name=l35 sig_type=std_logic lab=vss}
C {xschem/fd_follower.sym} 0 -580 0 0 {name=xf3n}
C {devices/lab_pin.sym} -60 -600 0 0 {name=l36 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} -60 -560 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l38 sig_type=std_logic lab=p3_f_n}
C {devices/lab_pin.sym} 0 -640 0 1 {name=l39 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -520 0 1 {name=l40 sig_type=std_logic lab=vss}
T {reference x = p0 xor p2, both inputs in both quads so their delays match} 400 -1900 0 0 0.2 0.2 {}
C {xschem/cml_quad.sym} 500 -1600 0 0 {name=xxa}
C {devices/lab_pin.sym} 420 -1670 0 0 {name=l41 sig_type=std_logic lab=p0p}
C {devices/lab_pin.sym} 420 -1650 0 0 {name=l42 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} 420 -1630 0 0 {name=l43 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} 420 -1610 0 0 {name=l44 sig_type=std_logic lab=p0p}
C {devices/lab_pin.sym} 420 -1570 0 0 {name=l45 sig_type=std_logic lab=p2_f_p}
C {devices/lab_pin.sym} 420 -1550 0 0 {name=l46 sig_type=std_logic lab=p2_f_n}
N 580 -1630 620 -1630 {lab=refx_p}
N 620 -1660 620 -1630 {lab=refx_p}
C {sg13g2_pr/rppd.sym} 620 -1690 0 0 {name=Rx1 w=1.0e-6 l=1.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {375 ohm} 640 -1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -1720 0 1 {name=l47 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 620 -1630 0 1 {name=l48 sig_type=std_logic lab=refx_p}
N 580 -1570 700 -1570 {lab=refx_n}
N 700 -1660 700 -1570 {lab=refx_n}
C {sg13g2_pr/rppd.sym} 700 -1690 0 0 {name=Rx2 w=1.0e-6 l=1.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -1720 0 1 {name=l49 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 700 -1570 0 1 {name=l50 sig_type=std_logic lab=refx_n}
C {devices/lab_pin.sym} 540 -1490 0 1 {name=l51 sig_type=std_logic lab=vss}
N 500 -1490 500 -1460 {lab=xa_t}
C {devices/lab_pin.sym} 500 -1490 0 0 {name=l52 sig_type=std_logic lab=xa_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -1430 0 0 {name=Mxa l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
T {0.4 mA each} 520 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 -1430 0 0 {name=l53 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 -1430 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -1400 0 1 {name=l55 sig_type=std_logic lab=vss}
C {xschem/cml_quad.sym} 500 -1200 0 0 {name=xxb}
C {devices/lab_pin.sym} 420 -1270 0 0 {name=l56 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} 420 -1250 0 0 {name=l57 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 420 -1230 0 0 {name=l58 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 420 -1210 0 0 {name=l59 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} 420 -1170 0 0 {name=l60 sig_type=std_logic lab=p0_f_p}
C {devices/lab_pin.sym} 420 -1150 0 0 {name=l61 sig_type=std_logic lab=p0_f_n}
C {devices/lab_pin.sym} 580 -1230 0 1 {name=l62 sig_type=std_logic lab=refx_p}
C {devices/lab_pin.sym} 580 -1170 0 1 {name=l63 sig_type=std_logic lab=refx_n}
C {devices/lab_pin.sym} 540 -1090 0 1 {name=l64 sig_type=std_logic lab=vss}
N 500 -1090 500 -1060 {lab=xb_t}
C {devices/lab_pin.sym} 500 -1090 0 0 {name=l65 sig_type=std_logic lab=xb_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -1030 0 0 {name=Mxb l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -1030 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 -1030 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -1000 0 1 {name=l68 sig_type=std_logic lab=vss}
T {reference y = p1 xor p3} 400 -940 0 0 0.2 0.2 {}
C {xschem/cml_quad.sym} 500 -800 0 0 {name=xya}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l69 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} 420 -850 0 0 {name=l70 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 420 -830 0 0 {name=l71 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 420 -810 0 0 {name=l72 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} 420 -770 0 0 {name=l73 sig_type=std_logic lab=p3_f_p}
C {devices/lab_pin.sym} 420 -750 0 0 {name=l74 sig_type=std_logic lab=p3_f_n}
N 580 -830 620 -830 {lab=refy_p}
N 620 -860 620 -830 {lab=refy_p}
C {sg13g2_pr/rppd.sym} 620 -890 0 0 {name=Ry1 w=1.0e-6 l=1.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -920 0 1 {name=l75 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l76 sig_type=std_logic lab=refy_p}
N 580 -770 700 -770 {lab=refy_n}
N 700 -860 700 -770 {lab=refy_n}
C {sg13g2_pr/rppd.sym} 700 -890 0 0 {name=Ry2 w=1.0e-6 l=1.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -920 0 1 {name=l77 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 700 -770 0 1 {name=l78 sig_type=std_logic lab=refy_n}
C {devices/lab_pin.sym} 540 -690 0 1 {name=l79 sig_type=std_logic lab=vss}
N 500 -690 500 -660 {lab=ya_t}
C {devices/lab_pin.sym} 500 -690 0 0 {name=l80 sig_type=std_logic lab=ya_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -630 0 0 {name=Mya l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -630 0 0 {name=l81 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 -630 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -600 0 1 {name=l83 sig_type=std_logic lab=vss}
C {xschem/cml_quad.sym} 500 -400 0 0 {name=xyb}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l84 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l85 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l86 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 420 -410 0 0 {name=l87 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l88 sig_type=std_logic lab=p1_f_p}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l89 sig_type=std_logic lab=p1_f_n}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l90 sig_type=std_logic lab=refy_p}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l91 sig_type=std_logic lab=refy_n}
C {devices/lab_pin.sym} 540 -290 0 1 {name=l92 sig_type=std_logic lab=vss}
N 500 -290 500 -260 {lab=yb_t}
C {devices/lab_pin.sym} 500 -290 0 0 {name=l93 sig_type=std_logic lab=yb_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -230 0 0 {name=Myb l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -230 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {data buffer and clock followers} -40 80 0 0 0.2 0.2 {}
N 100 120 200 120 {lab=vcc}
N 200 120 400 120 {lab=vcc}
N 400 120 600 120 {lab=vcc}
C {devices/lab_pin.sym} 100 120 0 0 {name=l97 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=Rb2 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=Rb1 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 120 100 170 {lab=vcc}
N 200 120 200 170 {lab=vcc}
N 100 230 100 250 {lab=dbuf_n}
N 100 250 100 270 {lab=dbuf_n}
N 200 230 200 250 {lab=dbuf_p}
N 200 250 200 270 {lab=dbuf_p}
C {devices/lab_pin.sym} 100 250 0 0 {name=l98 sig_type=std_logic lab=dbuf_n}
C {devices/lab_pin.sym} 200 250 0 0 {name=l99 sig_type=std_logic lab=dbuf_p}
C {sg13g2_pr/npn13G2.sym} 80 300 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=2}
T {collector-level input} -140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 300 0 1 {name=Qb2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 60 300 0 0 {name=l100 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 240 300 0 1 {name=l101 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 100 300 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 300 0 0 {name=l103 sig_type=std_logic lab=vss}
N 100 330 100 360 {lab=b_t}
N 200 330 200 360 {lab=b_t}
N 100 360 150 360 {lab=b_t}
N 150 360 200 360 {lab=b_t}
N 150 360 150 390 {lab=b_t}
C {devices/lab_pin.sym} 150 360 0 1 {name=l104 sig_type=std_logic lab=b_t}
C {sg13g2_pr/rppd.sym} 150 420 0 0 {name=Rb3 w=1.0e-6 l=7.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {keeps the tail drain under 1.32 V} -140 410 0 0 0.2 0.2 {}
N 150 450 150 480 {lab=b_tr}
C {devices/lab_pin.sym} 150 450 0 1 {name=l105 sig_type=std_logic lab=b_tr}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 510 0 0 {name=Mb l=0.5u w=4u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
T {0.3 mA, slow on purpose to match the latch lag} -140 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 110 510 0 0 {name=l106 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 150 510 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 150 540 0 1 {name=l108 sig_type=std_logic lab=vss}
N 200 250 360 250 {lab=dbuf_p}
C {sg13g2_pr/npn13G2.sym} 380 250 0 0 {name=Qfcp model=npn13G2 spiceprefix=X Nx=2}
T {0.6 mA, 9 pair bases} 420 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 580 250 0 0 {name=Qfcn model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 560 250 0 0 {name=l109 sig_type=std_logic lab=dbuf_n}
C {devices/lab_pin.sym} 400 250 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 250 0 1 {name=l111 sig_type=std_logic lab=vss}
N 400 120 400 220 {lab=vcc}
N 600 120 600 220 {lab=vcc}
N 400 280 400 310 {lab=clk_p}
N 600 280 600 310 {lab=clk_n}
C {devices/lab_pin.sym} 400 310 0 1 {name=l112 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 600 310 0 1 {name=l113 sig_type=std_logic lab=clk_n}
C {sg13g2_pr/rppd.sym} 400 340 0 0 {name=Rfcp w=1.0e-6 l=2.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 340 0 0 {name=Rfcn w=1.0e-6 l=2.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 400 370 400 400 {lab=clk_p_r}
N 600 370 600 400 {lab=clk_n_r}
C {devices/lab_pin.sym} 400 370 0 1 {name=l114 sig_type=std_logic lab=clk_p_r}
C {devices/lab_pin.sym} 600 370 0 1 {name=l115 sig_type=std_logic lab=clk_n_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 430 0 0 {name=Mfcp l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 430 0 0 {name=Mfcn l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 430 0 0 {name=l116 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 560 430 0 0 {name=l117 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 400 430 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 430 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 460 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 460 0 1 {name=l121 sig_type=std_logic lab=vss}
T {double-edge sampling of y and x: latch_rise captures on the rising data edge} 1200 -1900 0 0 0.2 0.2 {}
C {xschem/cml_quad.sym} 1300 -1600 0 0 {name=xyr}
C {devices/lab_pin.sym} 1220 -1670 0 0 {name=l122 sig_type=std_logic lab=refy_n}
C {devices/lab_pin.sym} 1220 -1650 0 0 {name=l123 sig_type=std_logic lab=refy_p}
C {devices/lab_pin.sym} 1220 -1630 0 0 {name=l124 sig_type=std_logic lab=y_rise_n}
C {devices/lab_pin.sym} 1220 -1610 0 0 {name=l125 sig_type=std_logic lab=y_rise_p}
C {devices/lab_pin.sym} 1220 -1570 0 0 {name=l126 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1220 -1550 0 0 {name=l127 sig_type=std_logic lab=clk_p}
N 1380 -1630 1420 -1630 {lab=y_rise_p}
N 1420 -1660 1420 -1630 {lab=y_rise_p}
C {sg13g2_pr/rppd.sym} 1420 -1690 0 0 {name=Ryr1 w=1.0e-6 l=2.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 -1720 0 1 {name=l128 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1420 -1630 0 1 {name=l129 sig_type=std_logic lab=y_rise_p}
N 1380 -1570 1500 -1570 {lab=y_rise_n}
N 1500 -1660 1500 -1570 {lab=y_rise_n}
C {sg13g2_pr/rppd.sym} 1500 -1690 0 0 {name=Ryr2 w=1.0e-6 l=2.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -1720 0 1 {name=l130 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1500 -1570 0 1 {name=l131 sig_type=std_logic lab=y_rise_n}
C {devices/lab_pin.sym} 1340 -1490 0 1 {name=l132 sig_type=std_logic lab=vss}
N 1300 -1490 1300 -1460 {lab=yr_t}
C {devices/lab_pin.sym} 1300 -1490 0 0 {name=l133 sig_type=std_logic lab=yr_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -1430 0 0 {name=Myr l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
T {0.5 mA} 1320 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 -1430 0 0 {name=l134 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1300 -1430 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -1400 0 1 {name=l136 sig_type=std_logic lab=vss}
C {xschem/cml_quad.sym} 1300 -1200 0 0 {name=xyf}
C {devices/lab_pin.sym} 1220 -1270 0 0 {name=l137 sig_type=std_logic lab=refy_n}
C {devices/lab_pin.sym} 1220 -1250 0 0 {name=l138 sig_type=std_logic lab=refy_p}
C {devices/lab_pin.sym} 1220 -1230 0 0 {name=l139 sig_type=std_logic lab=y_fall_n}
C {devices/lab_pin.sym} 1220 -1210 0 0 {name=l140 sig_type=std_logic lab=y_fall_p}
C {devices/lab_pin.sym} 1220 -1170 0 0 {name=l141 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1220 -1150 0 0 {name=l142 sig_type=std_logic lab=clk_n}
N 1380 -1230 1420 -1230 {lab=y_fall_p}
N 1420 -1260 1420 -1230 {lab=y_fall_p}
C {sg13g2_pr/rppd.sym} 1420 -1290 0 0 {name=Ryf1 w=1.0e-6 l=2.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 -1320 0 1 {name=l143 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1420 -1230 0 1 {name=l144 sig_type=std_logic lab=y_fall_p}
N 1380 -1170 1500 -1170 {lab=y_fall_n}
N 1500 -1260 1500 -1170 {lab=y_fall_n}
C {sg13g2_pr/rppd.sym} 1500 -1290 0 0 {name=Ryf2 w=1.0e-6 l=2.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -1320 0 1 {name=l145 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1500 -1170 0 1 {name=l146 sig_type=std_logic lab=y_fall_n}
C {devices/lab_pin.sym} 1340 -1090 0 1 {name=l147 sig_type=std_logic lab=vss}
N 1300 -1090 1300 -1060 {lab=yf_t}
C {devices/lab_pin.sym} 1300 -1090 0 0 {name=l148 sig_type=std_logic lab=yf_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -1030 0 0 {name=Myf l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -1030 0 0 {name=l149 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1300 -1030 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -1000 0 1 {name=l151 sig_type=std_logic lab=vss}
C {xschem/cml_quad.sym} 1300 -800 0 0 {name=xxr}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l152 sig_type=std_logic lab=refx_n}
C {devices/lab_pin.sym} 1220 -850 0 0 {name=l153 sig_type=std_logic lab=refx_p}
C {devices/lab_pin.sym} 1220 -830 0 0 {name=l154 sig_type=std_logic lab=x_rise_n}
C {devices/lab_pin.sym} 1220 -810 0 0 {name=l155 sig_type=std_logic lab=x_rise_p}
C {devices/lab_pin.sym} 1220 -770 0 0 {name=l156 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1220 -750 0 0 {name=l157 sig_type=std_logic lab=clk_p}
N 1380 -830 1420 -830 {lab=x_rise_p}
N 1420 -860 1420 -830 {lab=x_rise_p}
C {sg13g2_pr/rppd.sym} 1420 -890 0 0 {name=Rxr1 w=1.0e-6 l=2.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 -920 0 1 {name=l158 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l159 sig_type=std_logic lab=x_rise_p}
N 1380 -770 1500 -770 {lab=x_rise_n}
N 1500 -860 1500 -770 {lab=x_rise_n}
C {sg13g2_pr/rppd.sym} 1500 -890 0 0 {name=Rxr2 w=1.0e-6 l=2.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -920 0 1 {name=l160 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1500 -770 0 1 {name=l161 sig_type=std_logic lab=x_rise_n}
C {devices/lab_pin.sym} 1340 -690 0 1 {name=l162 sig_type=std_logic lab=vss}
N 1300 -690 1300 -660 {lab=xr_t}
C {devices/lab_pin.sym} 1300 -690 0 0 {name=l163 sig_type=std_logic lab=xr_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -630 0 0 {name=Mxr l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -630 0 0 {name=l164 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -600 0 1 {name=l166 sig_type=std_logic lab=vss}
C {xschem/cml_quad.sym} 1300 -400 0 0 {name=xxf}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l167 sig_type=std_logic lab=refx_n}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l168 sig_type=std_logic lab=refx_p}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l169 sig_type=std_logic lab=x_fall_n}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=l170 sig_type=std_logic lab=x_fall_p}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l171 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l172 sig_type=std_logic lab=clk_n}
N 1380 -430 1420 -430 {lab=x_fall_p}
N 1420 -460 1420 -430 {lab=x_fall_p}
C {sg13g2_pr/rppd.sym} 1420 -490 0 0 {name=Rxf1 w=1.0e-6 l=2.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=l173 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l174 sig_type=std_logic lab=x_fall_p}
N 1380 -370 1500 -370 {lab=x_fall_n}
N 1500 -460 1500 -370 {lab=x_fall_n}
C {sg13g2_pr/rppd.sym} 1500 -490 0 0 {name=Rxf2 w=1.0e-6 l=2.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -520 0 1 {name=l175 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l176 sig_type=std_logic lab=x_fall_n}
C {devices/lab_pin.sym} 1340 -290 0 1 {name=l177 sig_type=std_logic lab=vss}
N 1300 -290 1300 -260 {lab=xf_t}
C {devices/lab_pin.sym} 1300 -290 0 0 {name=l178 sig_type=std_logic lab=xf_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -230 0 0 {name=Mxf l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -230 0 0 {name=l179 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l181 sig_type=std_logic lab=vss}
T {y and x at the latest edge} 1800 -1620 0 0 0.2 0.2 {}
C {xschem/cml_quad.sym} 1900 -1400 0 0 {name=xyn}
C {devices/lab_pin.sym} 1820 -1470 0 0 {name=l182 sig_type=std_logic lab=y_rise_n}
C {devices/lab_pin.sym} 1820 -1450 0 0 {name=l183 sig_type=std_logic lab=y_rise_p}
C {devices/lab_pin.sym} 1820 -1430 0 0 {name=l184 sig_type=std_logic lab=y_fall_n}
C {devices/lab_pin.sym} 1820 -1410 0 0 {name=l185 sig_type=std_logic lab=y_fall_p}
C {devices/lab_pin.sym} 1820 -1370 0 0 {name=l186 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1820 -1350 0 0 {name=l187 sig_type=std_logic lab=clk_n}
N 1980 -1430 2020 -1430 {lab=y_now_p}
N 2020 -1460 2020 -1430 {lab=y_now_p}
C {sg13g2_pr/rppd.sym} 2020 -1490 0 0 {name=Ryn1 w=1.0e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 -1520 0 1 {name=l188 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2020 -1430 0 1 {name=l189 sig_type=std_logic lab=y_now_p}
N 1980 -1370 2100 -1370 {lab=y_now_n}
N 2100 -1460 2100 -1370 {lab=y_now_n}
C {sg13g2_pr/rppd.sym} 2100 -1490 0 0 {name=Ryn2 w=1.0e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -1520 0 1 {name=l190 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2100 -1370 0 1 {name=l191 sig_type=std_logic lab=y_now_n}
C {devices/lab_pin.sym} 1940 -1290 0 1 {name=l192 sig_type=std_logic lab=vss}
N 1900 -1290 1900 -1260 {lab=yn_t}
C {devices/lab_pin.sym} 1900 -1290 0 0 {name=l193 sig_type=std_logic lab=yn_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -1230 0 0 {name=Myn l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 -1230 0 0 {name=l194 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1900 -1230 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -1200 0 1 {name=l196 sig_type=std_logic lab=vss}
C {xschem/cml_quad.sym} 1900 -600 0 0 {name=xxn}
C {devices/lab_pin.sym} 1820 -670 0 0 {name=l197 sig_type=std_logic lab=x_rise_n}
C {devices/lab_pin.sym} 1820 -650 0 0 {name=l198 sig_type=std_logic lab=x_rise_p}
C {devices/lab_pin.sym} 1820 -630 0 0 {name=l199 sig_type=std_logic lab=x_fall_n}
C {devices/lab_pin.sym} 1820 -610 0 0 {name=l200 sig_type=std_logic lab=x_fall_p}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l201 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1820 -550 0 0 {name=l202 sig_type=std_logic lab=clk_n}
N 1980 -630 2020 -630 {lab=x_now_p}
N 2020 -660 2020 -630 {lab=x_now_p}
C {sg13g2_pr/rppd.sym} 2020 -690 0 0 {name=Rxn1 w=1.0e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 -720 0 1 {name=l203 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l204 sig_type=std_logic lab=x_now_p}
N 1980 -570 2100 -570 {lab=x_now_n}
N 2100 -660 2100 -570 {lab=x_now_n}
C {sg13g2_pr/rppd.sym} 2100 -690 0 0 {name=Rxn2 w=1.0e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -720 0 1 {name=l205 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2100 -570 0 1 {name=l206 sig_type=std_logic lab=x_now_n}
C {devices/lab_pin.sym} 1940 -490 0 1 {name=l207 sig_type=std_logic lab=vss}
N 1900 -490 1900 -460 {lab=xn_t}
C {devices/lab_pin.sym} 1900 -490 0 0 {name=l208 sig_type=std_logic lab=xn_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -430 0 0 {name=Mxn l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 -430 0 0 {name=l209 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1900 -430 0 1 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -400 0 1 {name=l211 sig_type=std_logic lab=vss}
T {y at the edge before} 2400 -1900 0 0 0.2 0.2 {}
C {xschem/cml_quad.sym} 2500 -1600 0 0 {name=xlr}
C {devices/lab_pin.sym} 2420 -1670 0 0 {name=l212 sig_type=std_logic lab=y_fall_n}
C {devices/lab_pin.sym} 2420 -1650 0 0 {name=l213 sig_type=std_logic lab=y_fall_p}
C {devices/lab_pin.sym} 2420 -1630 0 0 {name=l214 sig_type=std_logic lab=ylast_rise_n}
C {devices/lab_pin.sym} 2420 -1610 0 0 {name=l215 sig_type=std_logic lab=ylast_rise_p}
C {devices/lab_pin.sym} 2420 -1570 0 0 {name=l216 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 2420 -1550 0 0 {name=l217 sig_type=std_logic lab=clk_p}
N 2580 -1630 2620 -1630 {lab=ylast_rise_p}
N 2620 -1660 2620 -1630 {lab=ylast_rise_p}
C {sg13g2_pr/rppd.sym} 2620 -1690 0 0 {name=Rlr1 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2620 -1720 0 1 {name=l218 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2620 -1630 0 1 {name=l219 sig_type=std_logic lab=ylast_rise_p}
N 2580 -1570 2700 -1570 {lab=ylast_rise_n}
N 2700 -1660 2700 -1570 {lab=ylast_rise_n}
C {sg13g2_pr/rppd.sym} 2700 -1690 0 0 {name=Rlr2 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 -1720 0 1 {name=l220 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2700 -1570 0 1 {name=l221 sig_type=std_logic lab=ylast_rise_n}
C {devices/lab_pin.sym} 2540 -1490 0 1 {name=l222 sig_type=std_logic lab=vss}
N 2500 -1490 2500 -1460 {lab=lr_t}
C {devices/lab_pin.sym} 2500 -1490 0 0 {name=l223 sig_type=std_logic lab=lr_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -1430 0 0 {name=Mlr l=0.5u w=4u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
T {0.3 mA} 2520 -1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2460 -1430 0 0 {name=l224 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2500 -1430 0 1 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 -1400 0 1 {name=l226 sig_type=std_logic lab=vss}
C {xschem/cml_quad.sym} 2500 -1200 0 0 {name=xlf}
C {devices/lab_pin.sym} 2420 -1270 0 0 {name=l227 sig_type=std_logic lab=y_rise_n}
C {devices/lab_pin.sym} 2420 -1250 0 0 {name=l228 sig_type=std_logic lab=y_rise_p}
C {devices/lab_pin.sym} 2420 -1230 0 0 {name=l229 sig_type=std_logic lab=ylast_fall_n}
C {devices/lab_pin.sym} 2420 -1210 0 0 {name=l230 sig_type=std_logic lab=ylast_fall_p}
C {devices/lab_pin.sym} 2420 -1170 0 0 {name=l231 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 2420 -1150 0 0 {name=l232 sig_type=std_logic lab=clk_n}
N 2580 -1230 2620 -1230 {lab=ylast_fall_p}
N 2620 -1260 2620 -1230 {lab=ylast_fall_p}
C {sg13g2_pr/rppd.sym} 2620 -1290 0 0 {name=Rlf1 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2620 -1320 0 1 {name=l233 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2620 -1230 0 1 {name=l234 sig_type=std_logic lab=ylast_fall_p}
N 2580 -1170 2700 -1170 {lab=ylast_fall_n}
N 2700 -1260 2700 -1170 {lab=ylast_fall_n}
C {sg13g2_pr/rppd.sym} 2700 -1290 0 0 {name=Rlf2 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 -1320 0 1 {name=l235 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2700 -1170 0 1 {name=l236 sig_type=std_logic lab=ylast_fall_n}
C {devices/lab_pin.sym} 2540 -1090 0 1 {name=l237 sig_type=std_logic lab=vss}
N 2500 -1090 2500 -1060 {lab=lf_t}
C {devices/lab_pin.sym} 2500 -1090 0 0 {name=l238 sig_type=std_logic lab=lf_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -1030 0 0 {name=Mlf l=0.5u w=4u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 -1030 0 0 {name=l239 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2500 -1030 0 1 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 -1000 0 1 {name=l241 sig_type=std_logic lab=vss}
C {xschem/cml_quad.sym} 3100 -1400 0 0 {name=xln}
C {devices/lab_pin.sym} 3020 -1470 0 0 {name=l242 sig_type=std_logic lab=ylast_rise_n}
C {devices/lab_pin.sym} 3020 -1450 0 0 {name=l243 sig_type=std_logic lab=ylast_rise_p}
C {devices/lab_pin.sym} 3020 -1430 0 0 {name=l244 sig_type=std_logic lab=ylast_fall_n}
C {devices/lab_pin.sym} 3020 -1410 0 0 {name=l245 sig_type=std_logic lab=ylast_fall_p}
C {devices/lab_pin.sym} 3020 -1370 0 0 {name=l246 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 3020 -1350 0 0 {name=l247 sig_type=std_logic lab=clk_n}
N 3180 -1430 3220 -1430 {lab=y_last_p}
N 3220 -1460 3220 -1430 {lab=y_last_p}
C {sg13g2_pr/rppd.sym} 3220 -1490 0 0 {name=Rln1 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3220 -1520 0 1 {name=l248 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3220 -1430 0 1 {name=l249 sig_type=std_logic lab=y_last_p}
N 3180 -1370 3300 -1370 {lab=y_last_n}
N 3300 -1460 3300 -1370 {lab=y_last_n}
C {sg13g2_pr/rppd.sym} 3300 -1490 0 0 {name=Rln2 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -1520 0 1 {name=l250 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3300 -1370 0 1 {name=l251 sig_type=std_logic lab=y_last_n}
C {devices/lab_pin.sym} 3140 -1290 0 1 {name=l252 sig_type=std_logic lab=vss}
N 3100 -1290 3100 -1260 {lab=ln_t}
C {devices/lab_pin.sym} 3100 -1290 0 0 {name=l253 sig_type=std_logic lab=ln_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -1230 0 0 {name=Mln l=0.5u w=4u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3060 -1230 0 0 {name=l254 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3100 -1230 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3100 -1200 0 1 {name=l256 sig_type=std_logic lab=vss}
T {event = y changed, turn = x xor y, up = event and turn} 2400 -960 0 0 0.2 0.2 {}
C {xschem/fd_follower.sym} 2500 -700 0 0 {name=xfyp}
C {devices/lab_pin.sym} 2440 -720 0 0 {name=l257 sig_type=std_logic lab=y_now_p}
C {devices/lab_pin.sym} 2440 -680 0 0 {name=l258 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2560 -720 0 1 {name=l259 sig_type=std_logic lab=y_now_f_p}
C {devices/lab_pin.sym} 2500 -760 0 1 {name=l260 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2500 -640 0 1 {name=l261 sig_type=std_logic lab=vss}
C {xschem/fd_follower.sym} 2500 -540 0 0 {name=xfyn}
C {devices/lab_pin.sym} 2440 -560 0 0 {name=l262 sig_type=std_logic lab=y_now_n}
C {devices/lab_pin.sym} 2440 -520 0 0 {name=l263 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2560 -560 0 1 {name=l264 sig_type=std_logic lab=y_now_f_n}
C {devices/lab_pin.sym} 2500 -600 0 1 {name=l265 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2500 -480 0 1 {name=l266 sig_type=std_logic lab=vss}
C {xschem/cml_quad.sym} 3100 -800 0 0 {name=xev}
C {devices/lab_pin.sym} 3020 -870 0 0 {name=l267 sig_type=std_logic lab=y_last_p}
C {devices/lab_pin.sym} 3020 -850 0 0 {name=l268 sig_type=std_logic lab=y_last_n}
C {devices/lab_pin.sym} 3020 -830 0 0 {name=l269 sig_type=std_logic lab=y_last_n}
C {devices/lab_pin.sym} 3020 -810 0 0 {name=l270 sig_type=std_logic lab=y_last_p}
C {devices/lab_pin.sym} 3020 -770 0 0 {name=l271 sig_type=std_logic lab=y_now_f_p}
C {devices/lab_pin.sym} 3020 -750 0 0 {name=l272 sig_type=std_logic lab=y_now_f_n}
N 3180 -830 3220 -830 {lab=event_p}
N 3220 -860 3220 -830 {lab=event_p}
C {sg13g2_pr/rppd.sym} 3220 -890 0 0 {name=Rev1 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3220 -920 0 1 {name=l273 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3220 -830 0 1 {name=l274 sig_type=std_logic lab=event_p}
N 3180 -770 3300 -770 {lab=event_n}
N 3300 -860 3300 -770 {lab=event_n}
C {sg13g2_pr/rppd.sym} 3300 -890 0 0 {name=Rev2 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -920 0 1 {name=l275 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3300 -770 0 1 {name=l276 sig_type=std_logic lab=event_n}
C {devices/lab_pin.sym} 3140 -690 0 1 {name=l277 sig_type=std_logic lab=vss}
N 3100 -690 3100 -660 {lab=ev_t}
C {devices/lab_pin.sym} 3100 -690 0 0 {name=l278 sig_type=std_logic lab=ev_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -630 0 0 {name=Mev l=0.5u w=4u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3060 -630 0 0 {name=l279 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3100 -630 0 1 {name=l280 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3100 -600 0 1 {name=l281 sig_type=std_logic lab=vss}
C {xschem/cml_quad.sym} 3100 -400 0 0 {name=xtu}
C {devices/lab_pin.sym} 3020 -470 0 0 {name=l282 sig_type=std_logic lab=x_now_p}
C {devices/lab_pin.sym} 3020 -450 0 0 {name=l283 sig_type=std_logic lab=x_now_n}
C {devices/lab_pin.sym} 3020 -430 0 0 {name=l284 sig_type=std_logic lab=x_now_n}
C {devices/lab_pin.sym} 3020 -410 0 0 {name=l285 sig_type=std_logic lab=x_now_p}
C {devices/lab_pin.sym} 3020 -370 0 0 {name=l286 sig_type=std_logic lab=y_now_f_p}
C {devices/lab_pin.sym} 3020 -350 0 0 {name=l287 sig_type=std_logic lab=y_now_f_n}
N 3180 -430 3220 -430 {lab=turn_p}
N 3220 -460 3220 -430 {lab=turn_p}
C {sg13g2_pr/rppd.sym} 3220 -490 0 0 {name=Rtu1 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3220 -520 0 1 {name=l288 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l289 sig_type=std_logic lab=turn_p}
N 3180 -370 3300 -370 {lab=turn_n}
N 3300 -460 3300 -370 {lab=turn_n}
C {sg13g2_pr/rppd.sym} 3300 -490 0 0 {name=Rtu2 w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 -520 0 1 {name=l290 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3300 -370 0 1 {name=l291 sig_type=std_logic lab=turn_n}
C {devices/lab_pin.sym} 3140 -290 0 1 {name=l292 sig_type=std_logic lab=vss}
N 3100 -290 3100 -260 {lab=tu_t}
C {devices/lab_pin.sym} 3100 -290 0 0 {name=l293 sig_type=std_logic lab=tu_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -230 0 0 {name=Mtu l=0.5u w=4u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3060 -230 0 0 {name=l294 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3100 -230 0 1 {name=l295 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3100 -200 0 1 {name=l296 sig_type=std_logic lab=vss}
T {outputs} 3600 -1060 0 0 0.2 0.2 {}
C {xschem/fd_follower.sym} 3700 -900 0 0 {name=xfep}
C {devices/lab_pin.sym} 3640 -920 0 0 {name=l297 sig_type=std_logic lab=event_p}
C {devices/lab_pin.sym} 3640 -880 0 0 {name=l298 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3760 -920 0 1 {name=l299 sig_type=std_logic lab=event_f_p}
C {devices/lab_pin.sym} 3700 -960 0 1 {name=l300 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3700 -840 0 1 {name=l301 sig_type=std_logic lab=vss}
C {xschem/fd_follower.sym} 3700 -740 0 0 {name=xfen}
C {devices/lab_pin.sym} 3640 -760 0 0 {name=l302 sig_type=std_logic lab=event_n}
C {devices/lab_pin.sym} 3640 -720 0 0 {name=l303 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3760 -760 0 1 {name=l304 sig_type=std_logic lab=event_f_n}
C {devices/lab_pin.sym} 3700 -800 0 1 {name=l305 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3700 -680 0 1 {name=l306 sig_type=std_logic lab=vss}
C {xschem/fd_and.sym} 4200 -800 0 0 {name=xup}
C {devices/lab_pin.sym} 4120 -870 0 0 {name=l307 sig_type=std_logic lab=event_f_p}
C {devices/lab_pin.sym} 4120 -850 0 0 {name=l308 sig_type=std_logic lab=event_f_n}
C {devices/lab_pin.sym} 4120 -810 0 0 {name=l309 sig_type=std_logic lab=turn_p}
C {devices/lab_pin.sym} 4120 -790 0 0 {name=l310 sig_type=std_logic lab=turn_n}
C {devices/lab_pin.sym} 4120 -730 0 0 {name=l311 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 4280 -830 0 1 {name=l312 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 4280 -770 0 1 {name=l313 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 4200 -910 0 1 {name=l314 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4200 -690 0 1 {name=l315 sig_type=std_logic lab=vss}
C {xschem/fd_and.sym} 4200 -400 0 0 {name=xdn}
T {dn takes turn inverted} 4120 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4120 -470 0 0 {name=l316 sig_type=std_logic lab=event_f_p}
C {devices/lab_pin.sym} 4120 -450 0 0 {name=l317 sig_type=std_logic lab=event_f_n}
C {devices/lab_pin.sym} 4120 -410 0 0 {name=l318 sig_type=std_logic lab=turn_n}
C {devices/lab_pin.sym} 4120 -390 0 0 {name=l319 sig_type=std_logic lab=turn_p}
C {devices/lab_pin.sym} 4120 -330 0 0 {name=l320 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 4280 -430 0 1 {name=l321 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 4280 -370 0 1 {name=l322 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 4200 -510 0 1 {name=l323 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4200 -290 0 1 {name=l324 sig_type=std_logic lab=vss}
