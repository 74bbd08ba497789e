v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=clkp}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=clkn}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=q0p}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=q0n}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=q1p}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=q1n}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=vcc}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
T {0.5 mA a latch, 560 ohm for 280 mV} 0 -120 0 0 0.2 0.2 {}
T {q0: master-slave, taken on clkp rising} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Ra1 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ap}
T {load} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Ra2 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=an}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qa1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=a_ed}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {data pair} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qa2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 sig_type=std_logic lab=a_ed}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Qa3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l13 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=a_ex}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cross pair} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Qa4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l17 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 620 230 0 1 {name=l19 sig_type=std_logic lab=a_ex}
C {devices/lab_pin.sym} 620 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=Qa5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 370 0 1 {name=l21 sig_type=std_logic lab=a_ed}
C {devices/lab_pin.sym} 80 400 0 0 {name=l22 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 120 430 0 1 {name=l23 sig_type=std_logic lab=a_tail}
C {devices/lab_pin.sym} 120 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {clock pair} 140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 400 0 0 {name=Qa6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 370 0 1 {name=l25 sig_type=std_logic lab=a_ex}
C {devices/lab_pin.sym} 480 400 0 0 {name=l26 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 520 430 0 1 {name=l27 sig_type=std_logic lab=a_tail}
C {devices/lab_pin.sym} 520 400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Ma1 l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l29 sig_type=std_logic lab=a_tail}
C {devices/lab_pin.sym} 280 600 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {tail} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rb1 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l33 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l34 sig_type=std_logic lab=q0p}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rb2 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l36 sig_type=std_logic lab=q0n}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l37 sig_type=std_logic lab=q0n}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l39 sig_type=std_logic lab=b_ed}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l41 sig_type=std_logic lab=q0p}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l43 sig_type=std_logic lab=b_ed}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=Qb3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l45 sig_type=std_logic lab=q0n}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 sig_type=std_logic lab=q0p}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l47 sig_type=std_logic lab=b_ex}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=Qb4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l49 sig_type=std_logic lab=q0p}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l50 sig_type=std_logic lab=q0n}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l51 sig_type=std_logic lab=b_ex}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 400 0 0 {name=Qb5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l53 sig_type=std_logic lab=b_ed}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l54 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l55 sig_type=std_logic lab=b_tail}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=Qb6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l57 sig_type=std_logic lab=b_ex}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l58 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l59 sig_type=std_logic lab=b_tail}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=Mb1 l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l61 sig_type=std_logic lab=b_tail}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {q1: taken on clkp falling, delayed to the rising edge} 0 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rc1 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l65 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l66 sig_type=std_logic lab=cp}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=Rc2 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l67 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l68 sig_type=std_logic lab=cn}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Qc1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l69 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l70 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l71 sig_type=std_logic lab=c_ed}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=Qc2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l73 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l74 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l75 sig_type=std_logic lab=c_ed}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=Qc3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l77 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l78 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l79 sig_type=std_logic lab=c_ex}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=Qc4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l81 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l82 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l83 sig_type=std_logic lab=c_ex}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 1400 0 0 {name=Qc5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l85 sig_type=std_logic lab=c_ed}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l86 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l87 sig_type=std_logic lab=c_tail}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 1400 0 0 {name=Qc6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l89 sig_type=std_logic lab=c_ex}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l90 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l91 sig_type=std_logic lab=c_tail}
C {devices/lab_pin.sym} 520 1400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=Mc1 l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l93 sig_type=std_logic lab=c_tail}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=Rd1 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l97 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l98 sig_type=std_logic lab=dp2}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=Rd2 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l99 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l100 sig_type=std_logic lab=dn2}
C {sg13g2_pr/npn13G2.sym} 1000 1200 0 0 {name=Qd1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l101 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l102 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l103 sig_type=std_logic lab=d_ed}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=Qd2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l105 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l106 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l107 sig_type=std_logic lab=d_ed}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1200 0 0 {name=Qd3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l109 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l110 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l111 sig_type=std_logic lab=d_ex}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1200 0 0 {name=Qd4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l113 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l115 sig_type=std_logic lab=d_ex}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 1400 0 0 {name=Qd5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l117 sig_type=std_logic lab=d_ed}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l118 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l119 sig_type=std_logic lab=d_tail}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1400 0 0 {name=Qd6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l121 sig_type=std_logic lab=d_ex}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l122 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l123 sig_type=std_logic lab=d_tail}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=Md1 l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l125 sig_type=std_logic lab=d_tail}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l126 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 1000 0 0 {name=Re1 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l129 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l130 sig_type=std_logic lab=q1p}
C {sg13g2_pr/rppd.sym} 2200 1000 0 0 {name=Re2 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 970 0 0 {name=l131 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l132 sig_type=std_logic lab=q1n}
C {sg13g2_pr/npn13G2.sym} 2000 1200 0 0 {name=Qe1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l133 sig_type=std_logic lab=q1n}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l134 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l135 sig_type=std_logic lab=e_ed}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 1200 0 0 {name=Qe2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l137 sig_type=std_logic lab=q1p}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l138 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l139 sig_type=std_logic lab=e_ed}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 1200 0 0 {name=Qe3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l141 sig_type=std_logic lab=q1n}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l142 sig_type=std_logic lab=q1p}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l143 sig_type=std_logic lab=e_ex}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 1200 0 0 {name=Qe4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 1170 0 1 {name=l145 sig_type=std_logic lab=q1p}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l146 sig_type=std_logic lab=q1n}
C {devices/lab_pin.sym} 2620 1230 0 1 {name=l147 sig_type=std_logic lab=e_ex}
C {devices/lab_pin.sym} 2620 1200 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1400 0 0 {name=Qe5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l149 sig_type=std_logic lab=e_ed}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l150 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l151 sig_type=std_logic lab=e_tail}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 1400 0 0 {name=Qe6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l153 sig_type=std_logic lab=e_ex}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l154 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l155 sig_type=std_logic lab=e_tail}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1600 0 0 {name=Me1 l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1570 0 1 {name=l157 sig_type=std_logic lab=e_tail}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l158 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2320 1630 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1600 0 1 {name=l160 sig_type=std_logic lab=vss}
