v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -900 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -1400 -860 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -1400 -820 0 0 {name=p3 lab=clkp}
C {devices/ipin.sym} -1400 -780 0 0 {name=p4 lab=clkn}
C {devices/ipin.sym} -1400 -740 0 0 {name=p5 lab=code0}
C {devices/ipin.sym} -1400 -700 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} -1400 -660 0 0 {name=p7 lab=code2}
C {devices/ipin.sym} -1400 -620 0 0 {name=p8 lab=code3}
C {devices/ipin.sym} -1400 -580 0 0 {name=p9 lab=code4}
C {devices/ipin.sym} -1400 -540 0 0 {name=p10 lab=code5}
C {devices/opin.sym} -1400 -500 0 0 {name=p11 lab=qp}
C {devices/opin.sym} -1400 -460 0 0 {name=p12 lab=qn}
C {devices/ipin.sym} -1400 -420 0 0 {name=p13 lab=nbias}
C {devices/iopin.sym} -1400 -380 0 0 {name=p14 lab=vcc}
C {devices/iopin.sym} -1400 -340 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -1400 -300 0 0 {name=p16 lab=vss}
T {tracks while clkp is low, holds while it is high} -1400 -1000 0 0 0.2 0.2 {}
T {bus threshold (code - 31.5) x 8.33 mV, offset binary, which is 6.25 mV a code at the latch on 3/4 of the bus} -1400 -960 0 0 0.2 0.2 {}
T {divider} -740 -900 0 0 0.3 0.3 {}
T {every divider resistor is the same rppd unit, so the fraction R3/(R1+R3) is exactly 3/4} -740 -860 0 0 0.2 0.2 {}
T {l=1.66u sets 2 u R1 to 8.33 mV with the l=3u quarter units} -740 -830 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -700 -620 0 0 {name=l1 sig_type=std_logic lab=dp}
N -700 -620 -700 -590 {lab=dp}
C {sg13g2_pr/rppd.sym} -700 -560 0 0 {name=R1P w=1.5e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -700 -530 -700 -500 {lab=xp}
N -700 -500 -600 -500 {lab=xp}
C {devices/lab_pin.sym} -600 -790 0 0 {name=l2 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} -600 -760 0 0 {name=R3P3 w=1.5e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -600 -730 -600 -690 {lab=sp2}
C {sg13g2_pr/rppd.sym} -600 -660 0 0 {name=R3P2 w=1.5e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -600 -630 -600 -590 {lab=sp1}
C {sg13g2_pr/rppd.sym} -600 -560 0 0 {name=R3P1 w=1.5e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -600 -530 -600 -500 {lab=xp}
C {devices/lab_pin.sym} -600 -500 0 1 {name=l3 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -400 -620 0 0 {name=l4 sig_type=std_logic lab=dn}
N -400 -620 -400 -590 {lab=dn}
C {sg13g2_pr/rppd.sym} -400 -560 0 0 {name=R1N w=1.5e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -400 -530 -400 -500 {lab=xn}
N -400 -500 -300 -500 {lab=xn}
C {devices/lab_pin.sym} -300 -790 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} -300 -760 0 0 {name=R3N3 w=1.5e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -300 -730 -300 -690 {lab=sn2}
C {sg13g2_pr/rppd.sym} -300 -660 0 0 {name=R3N2 w=1.5e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -300 -630 -300 -590 {lab=sn1}
C {sg13g2_pr/rppd.sym} -300 -560 0 0 {name=R3N1 w=1.5e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -300 -530 -300 -500 {lab=xn}
C {devices/lab_pin.sym} -300 -500 0 1 {name=l6 sig_type=std_logic lab=xn}
T {latch, half the data sampler's master} -40 -860 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 0 -800 0 0 {name=l7 sig_type=std_logic lab=vcc}
N 0 -800 200 -800 {lab=vcc}
N 0 -800 0 -730 {lab=vcc}
N 200 -800 200 -730 {lab=vcc}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=RM1 w=2e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {256 ohm, the master's swing at half its current} 20 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=RM2 w=2e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -670 0 -430 {lab=qp}
N 200 -670 200 -430 {lab=qn}
C {sg13g2_pr/npn13G2.sym} -20 -400 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l8 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 0 -400 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 -400 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l10 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 200 -400 0 1 {name=l11 sig_type=std_logic lab=vss}
T {track pair} 40 -470 0 0 0.2 0.2 {}
N 0 -370 0 -330 {lab=e_d}
N 0 -330 200 -330 {lab=e_d}
N 200 -370 200 -330 {lab=e_d}
N 100 -330 100 -230 {lab=e_d}
C {sg13g2_pr/npn13G2.sym} 80 -200 0 0 {name=QM5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l12 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 -400 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 440 -430 0 1 {name=l14 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l15 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {hold pair} 460 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 -400 0 0 {name=QM4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l17 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l18 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l19 sig_type=std_logic lab=vss}
N 440 -370 440 -330 {lab=e_h}
N 440 -330 640 -330 {lab=e_h}
N 640 -370 640 -330 {lab=e_h}
N 540 -330 540 -230 {lab=e_h}
C {sg13g2_pr/npn13G2.sym} 520 -200 0 0 {name=QM6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l20 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 540 -200 0 1 {name=l21 sig_type=std_logic lab=vss}
T {clock pair, follower level} 160 -250 0 0 0.2 0.2 {}
N 100 -170 100 -100 {lab=tail}
N 100 -100 540 -100 {lab=tail}
N 540 -170 540 -100 {lab=tail}
N 300 -100 300 -30 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MT l=0.5u w=4u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 0 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 300 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {1 mA} 340 40 0 0 0.2 0.2 {}
N 300 30 300 100 {lab=vss}
C {devices/lab_pin.sym} 300 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 -700 0 0 {name=CM1 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 800 -730 0 0 {name=l25 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 -700 0 0 {name=CM2 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l27 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l28 sig_type=std_logic lab=vss}
T {cascodes, bases at vdd, so no sg13_lv switch sees the bus level} 780 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 -400 0 0 {name=QCAP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l29 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l32 sig_type=std_logic lab=a_p}
C {sg13g2_pr/npn13G2.sym} 980 -400 0 0 {name=QCAN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l33 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l36 sig_type=std_logic lab=a_n}
C {sg13g2_pr/npn13G2.sym} 1180 -400 0 0 {name=QCBP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l37 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -400 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l40 sig_type=std_logic lab=b_p}
C {sg13g2_pr/npn13G2.sym} 1380 -400 0 0 {name=QCBN model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l41 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1360 -400 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -400 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l44 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 0 -600 0 0 {name=l45 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 200 -600 0 1 {name=l46 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l47 sig_type=std_logic lab=e_d}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l48 sig_type=std_logic lab=e_h}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -600 -710 0 0 {name=l50 sig_type=std_logic lab=sp2}
C {devices/lab_pin.sym} -600 -610 0 0 {name=l51 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} -300 -710 0 0 {name=l52 sig_type=std_logic lab=sn2}
C {devices/lab_pin.sym} -300 -610 0 0 {name=l53 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l60 sig_type=std_logic lab=ua0}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l61 sig_type=std_logic lab=ub0}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l62 sig_type=std_logic lab=ua1}
C {devices/lab_pin.sym} 3220 -100 0 1 {name=l63 sig_type=std_logic lab=ub1}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l64 sig_type=std_logic lab=ua2}
C {devices/lab_pin.sym} 4020 -100 0 1 {name=l65 sig_type=std_logic lab=ub2}
C {devices/lab_pin.sym} 4420 -100 0 1 {name=l66 sig_type=std_logic lab=ua3}
C {devices/lab_pin.sym} 4820 -100 0 1 {name=l67 sig_type=std_logic lab=ub3}
C {devices/lab_pin.sym} 5220 -100 0 1 {name=l68 sig_type=std_logic lab=ua4}
C {devices/lab_pin.sym} 5620 -100 0 1 {name=l69 sig_type=std_logic lab=ub4}
C {devices/lab_pin.sym} 6020 -100 0 1 {name=l70 sig_type=std_logic lab=ua5}
C {devices/lab_pin.sym} 6420 -100 0 1 {name=l71 sig_type=std_logic lab=ub5}
T {a quarter unit under each cascode keeps it on at the end codes} 780 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MKAP l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l80 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 760 0 0 0 {name=l81 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 800 0 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 30 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=MKAN l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l84 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 960 0 0 0 {name=l85 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=MKBP l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l88 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l89 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=MKBN l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l92 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l93 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l95 sig_type=std_logic lab=vss}
T {threshold DAC: a set bit sinks its A units from xp and its B units from dn, a clear bit from xn and dp} 1800 -900 0 0 0.3 0.3 {}
T {the divider passes 3/4 of an A unit to the bus, so B units are 3/4 of A units and the bus current stays the same at every code} 1800 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l100 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l102 sig_type=std_logic lab=vdd}
N 1820 -630 1820 -680 {lab=vdd}
N 1820 -570 1820 -530 {lab=cb0}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l103 sig_type=std_logic lab=cb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l104 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l105 sig_type=std_logic lab=vss}
N 1820 -470 1820 -420 {lab=vss}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MSA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l107 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l108 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MCA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l110 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l111 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l112 sig_type=std_logic lab=vss}
N 1820 -170 1820 -100 {lab=ua0}
N 2020 -170 2020 -100 {lab=ua0}
N 1820 -100 2020 -100 {lab=ua0}
N 1820 -100 1820 -30 {lab=ua0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MUA0 l=3u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {A unit: four quarter units, B unit: three} 1840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l113 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l114 sig_type=std_logic lab=vss}
N 1820 30 1820 100 {lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MSB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l116 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l117 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MCB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l119 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l120 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l121 sig_type=std_logic lab=vss}
N 2220 -170 2220 -100 {lab=ub0}
N 2420 -170 2420 -100 {lab=ub0}
N 2220 -100 2420 -100 {lab=ub0}
N 2220 -100 2220 -30 {lab=ub0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MUB0 l=3u w=0.5u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l122 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l123 sig_type=std_logic lab=vss}
N 2220 30 2220 100 {lab=vss}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l130 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -680 0 1 {name=l132 sig_type=std_logic lab=vdd}
N 2620 -630 2620 -680 {lab=vdd}
N 2620 -570 2620 -530 {lab=cb1}
C {devices/lab_pin.sym} 2620 -550 0 1 {name=l133 sig_type=std_logic lab=cb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -500 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l134 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 2620 -500 0 1 {name=l135 sig_type=std_logic lab=vss}
N 2620 -470 2620 -420 {lab=vss}
C {devices/lab_pin.sym} 2620 -420 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=MSA1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l137 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l138 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=MCA1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l140 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l141 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l142 sig_type=std_logic lab=vss}
N 2620 -170 2620 -100 {lab=ua1}
N 2820 -170 2820 -100 {lab=ua1}
N 2620 -100 2820 -100 {lab=ua1}
N 2620 -100 2620 -30 {lab=ua1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MUA1 l=3u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l143 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l144 sig_type=std_logic lab=vss}
N 2620 30 2620 100 {lab=vss}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=MSB1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l146 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l147 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=MCB1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l149 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l150 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l151 sig_type=std_logic lab=vss}
N 3020 -170 3020 -100 {lab=ub1}
N 3220 -170 3220 -100 {lab=ub1}
N 3020 -100 3220 -100 {lab=ub1}
N 3020 -100 3020 -30 {lab=ub1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MUB1 l=3u w=0.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l152 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l153 sig_type=std_logic lab=vss}
N 3020 30 3020 100 {lab=vss}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -600 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l160 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 3420 -600 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -680 0 1 {name=l162 sig_type=std_logic lab=vdd}
N 3420 -630 3420 -680 {lab=vdd}
N 3420 -570 3420 -530 {lab=cb2}
C {devices/lab_pin.sym} 3420 -550 0 1 {name=l163 sig_type=std_logic lab=cb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -500 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 -500 0 0 {name=l164 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 3420 -500 0 1 {name=l165 sig_type=std_logic lab=vss}
N 3420 -470 3420 -420 {lab=vss}
C {devices/lab_pin.sym} 3420 -420 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -200 0 0 {name=MSA2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -230 0 1 {name=l167 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=l168 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=l169 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=MCA2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -230 0 1 {name=l170 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l171 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l172 sig_type=std_logic lab=vss}
N 3420 -170 3420 -100 {lab=ua2}
N 3620 -170 3620 -100 {lab=ua2}
N 3420 -100 3620 -100 {lab=ua2}
N 3420 -100 3420 -30 {lab=ua2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=MUA2 l=3u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l173 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l174 sig_type=std_logic lab=vss}
N 3420 30 3420 100 {lab=vss}
C {devices/lab_pin.sym} 3420 100 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -200 0 0 {name=MSB2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -230 0 1 {name=l176 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l177 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -200 0 0 {name=MCB2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l179 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l180 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l181 sig_type=std_logic lab=vss}
N 3820 -170 3820 -100 {lab=ub2}
N 4020 -170 4020 -100 {lab=ub2}
N 3820 -100 4020 -100 {lab=ub2}
N 3820 -100 3820 -30 {lab=ub2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=MUB2 l=3u w=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l182 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l183 sig_type=std_logic lab=vss}
N 3820 30 3820 100 {lab=vss}
C {devices/lab_pin.sym} 3820 100 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 -600 0 0 {name=l190 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 4220 -600 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 -680 0 1 {name=l192 sig_type=std_logic lab=vdd}
N 4220 -630 4220 -680 {lab=vdd}
N 4220 -570 4220 -530 {lab=cb3}
C {devices/lab_pin.sym} 4220 -550 0 1 {name=l193 sig_type=std_logic lab=cb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -500 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 -500 0 0 {name=l194 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 4220 -500 0 1 {name=l195 sig_type=std_logic lab=vss}
N 4220 -470 4220 -420 {lab=vss}
C {devices/lab_pin.sym} 4220 -420 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -200 0 0 {name=MSA3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -230 0 1 {name=l197 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 4180 -200 0 0 {name=l198 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 4220 -200 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -200 0 0 {name=MCA3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -230 0 1 {name=l200 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l201 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 4420 -200 0 1 {name=l202 sig_type=std_logic lab=vss}
N 4220 -170 4220 -100 {lab=ua3}
N 4420 -170 4420 -100 {lab=ua3}
N 4220 -100 4420 -100 {lab=ua3}
N 4220 -100 4220 -30 {lab=ua3}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MUA3 l=3u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l203 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l204 sig_type=std_logic lab=vss}
N 4220 30 4220 100 {lab=vss}
C {devices/lab_pin.sym} 4220 100 0 1 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -200 0 0 {name=MSB3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 -230 0 1 {name=l206 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 4580 -200 0 0 {name=l207 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 4620 -200 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -200 0 0 {name=MCB3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -230 0 1 {name=l209 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 4780 -200 0 0 {name=l210 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 4820 -200 0 1 {name=l211 sig_type=std_logic lab=vss}
N 4620 -170 4620 -100 {lab=ub3}
N 4820 -170 4820 -100 {lab=ub3}
N 4620 -100 4820 -100 {lab=ub3}
N 4620 -100 4620 -30 {lab=ub3}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=MUB3 l=3u w=0.5u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l212 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l213 sig_type=std_logic lab=vss}
N 4620 30 4620 100 {lab=vss}
C {devices/lab_pin.sym} 4620 100 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -600 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 -600 0 0 {name=l220 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 5020 -600 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5020 -680 0 1 {name=l222 sig_type=std_logic lab=vdd}
N 5020 -630 5020 -680 {lab=vdd}
N 5020 -570 5020 -530 {lab=cb4}
C {devices/lab_pin.sym} 5020 -550 0 1 {name=l223 sig_type=std_logic lab=cb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -500 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 -500 0 0 {name=l224 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 5020 -500 0 1 {name=l225 sig_type=std_logic lab=vss}
N 5020 -470 5020 -420 {lab=vss}
C {devices/lab_pin.sym} 5020 -420 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -200 0 0 {name=MSA4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 -230 0 1 {name=l227 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 4980 -200 0 0 {name=l228 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 5020 -200 0 1 {name=l229 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -200 0 0 {name=MCA4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5220 -230 0 1 {name=l230 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 5180 -200 0 0 {name=l231 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 5220 -200 0 1 {name=l232 sig_type=std_logic lab=vss}
N 5020 -170 5020 -100 {lab=ua4}
N 5220 -170 5220 -100 {lab=ua4}
N 5020 -100 5220 -100 {lab=ua4}
N 5020 -100 5020 -30 {lab=ua4}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 0 0 0 {name=MUA4 l=3u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l233 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 5020 0 0 1 {name=l234 sig_type=std_logic lab=vss}
N 5020 30 5020 100 {lab=vss}
C {devices/lab_pin.sym} 5020 100 0 1 {name=l235 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -200 0 0 {name=MSB4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -230 0 1 {name=l236 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 5380 -200 0 0 {name=l237 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 5420 -200 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -200 0 0 {name=MCB4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -230 0 1 {name=l239 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 5580 -200 0 0 {name=l240 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 5620 -200 0 1 {name=l241 sig_type=std_logic lab=vss}
N 5420 -170 5420 -100 {lab=ub4}
N 5620 -170 5620 -100 {lab=ub4}
N 5420 -100 5620 -100 {lab=ub4}
N 5420 -100 5420 -30 {lab=ub4}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 0 0 0 {name=MUB4 l=3u w=0.5u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l242 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 5420 0 0 1 {name=l243 sig_type=std_logic lab=vss}
N 5420 30 5420 100 {lab=vss}
C {devices/lab_pin.sym} 5420 100 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -600 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5780 -600 0 0 {name=l250 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 5820 -600 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5820 -680 0 1 {name=l252 sig_type=std_logic lab=vdd}
N 5820 -630 5820 -680 {lab=vdd}
N 5820 -570 5820 -530 {lab=cb5}
C {devices/lab_pin.sym} 5820 -550 0 1 {name=l253 sig_type=std_logic lab=cb5}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -500 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5780 -500 0 0 {name=l254 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 5820 -500 0 1 {name=l255 sig_type=std_logic lab=vss}
N 5820 -470 5820 -420 {lab=vss}
C {devices/lab_pin.sym} 5820 -420 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -200 0 0 {name=MSA5 l=0.13u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5820 -230 0 1 {name=l257 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 5780 -200 0 0 {name=l258 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 5820 -200 0 1 {name=l259 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 -200 0 0 {name=MCA5 l=0.13u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6020 -230 0 1 {name=l260 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 5980 -200 0 0 {name=l261 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 6020 -200 0 1 {name=l262 sig_type=std_logic lab=vss}
N 5820 -170 5820 -100 {lab=ua5}
N 6020 -170 6020 -100 {lab=ua5}
N 5820 -100 6020 -100 {lab=ua5}
N 5820 -100 5820 -30 {lab=ua5}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 0 0 0 {name=MUA5 l=3u w=0.5u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l263 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 5820 0 0 1 {name=l264 sig_type=std_logic lab=vss}
N 5820 30 5820 100 {lab=vss}
C {devices/lab_pin.sym} 5820 100 0 1 {name=l265 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -200 0 0 {name=MSB5 l=0.13u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6220 -230 0 1 {name=l266 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 6180 -200 0 0 {name=l267 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 6220 -200 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -200 0 0 {name=MCB5 l=0.13u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6420 -230 0 1 {name=l269 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 6380 -200 0 0 {name=l270 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 6420 -200 0 1 {name=l271 sig_type=std_logic lab=vss}
N 6220 -170 6220 -100 {lab=ub5}
N 6420 -170 6420 -100 {lab=ub5}
N 6220 -100 6420 -100 {lab=ub5}
N 6220 -100 6220 -30 {lab=ub5}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 0 0 0 {name=MUB5 l=3u w=0.5u ng=1 m=96 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l272 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 6220 0 0 1 {name=l273 sig_type=std_logic lab=vss}
N 6220 30 6220 100 {lab=vss}
C {devices/lab_pin.sym} 6220 100 0 1 {name=l274 sig_type=std_logic lab=vss}
