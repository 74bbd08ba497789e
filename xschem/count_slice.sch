v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=evp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=evn}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=coarse_en}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=rst}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=c0}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=c1}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=c2}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=c3}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=f0}
C {devices/opin.sym} -400 -240 0 0 {name=p10 lab=f1}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=f2}
C {devices/opin.sym} -400 -160 0 0 {name=p12 lab=f3}
C {devices/ipin.sym} -400 -120 0 0 {name=p13 lab=nbias}
C {devices/iopin.sym} -400 -80 0 0 {name=p14 lab=vcc}
C {devices/iopin.sym} -400 -40 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p16 lab=vss}
T {the toggle t changes once an event; the fine count steps on both of its edges, the coarse count on both edges of t/32} -400 -700 0 0 0.2 0.2 {}
T {event followers} -20 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=evp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=efp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Nx=1 at 0.1 mA, light load on the detector} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 120 0 0 {name=R1 w=1e-6 l=19.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=efp}
C {devices/lab_pin.sym} 20 150 0 0 {name=l6 sig_type=std_logic lab=efp_r}
T {5k keeps the mirror drain under 1.32 V} 50 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=efp_r}
C {devices/lab_pin.sym} -20 240 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l10 sig_type=std_logic lab=vss}
T {one unit, 0.1 mA} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=evn}
C {devices/lab_pin.sym} 260 30 0 1 {name=l13 sig_type=std_logic lab=efn}
C {devices/lab_pin.sym} 260 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {as Q1} 280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 120 0 0 {name=R2 w=1e-6 l=19.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 90 0 0 {name=l15 sig_type=std_logic lab=efn}
C {devices/lab_pin.sym} 260 150 0 0 {name=l16 sig_type=std_logic lab=efn_r}
T {as R1} 290 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 210 0 1 {name=l17 sig_type=std_logic lab=efn_r}
C {devices/lab_pin.sym} 220 240 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 260 270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {one unit} 280 290 0 0 0.2 0.2 {}
T {CML toggle, master open between events} 480 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=R3 w=1e-6 l=2.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l22 sig_type=std_logic lab=mp}
T {750 ohm, 300 mV at 0.4 mA} 530 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 -120 0 0 {name=R4 w=1e-6 l=2.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l23 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 740 -90 0 0 {name=l24 sig_type=std_logic lab=mn}
T {as R3} 770 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l25 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 460 0 0 0 {name=l26 sig_type=std_logic lab=ocn}
C {devices/lab_pin.sym} 500 30 0 1 {name=l27 sig_type=std_logic lab=m_ed}
C {devices/lab_pin.sym} 500 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Nx=1, 0.4 mA is near its peak ft} 520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l29 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 700 0 0 0 {name=l30 sig_type=std_logic lab=ocp}
C {devices/lab_pin.sym} 740 30 0 1 {name=l31 sig_type=std_logic lab=m_ed}
C {devices/lab_pin.sym} 740 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as Q3} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l33 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 940 0 0 0 {name=l34 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 980 30 0 1 {name=l35 sig_type=std_logic lab=m_ex}
C {devices/lab_pin.sym} 980 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {latch pair, as Q3} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l37 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l39 sig_type=std_logic lab=m_ex}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as Q3} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l41 sig_type=std_logic lab=m_ed}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 sig_type=std_logic lab=efn}
C {devices/lab_pin.sym} 620 230 0 1 {name=l43 sig_type=std_logic lab=m_t}
C {devices/lab_pin.sym} 620 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {clock pair, as Q3} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l45 sig_type=std_logic lab=m_ex}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l46 sig_type=std_logic lab=efp}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l47 sig_type=std_logic lab=m_t}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {as Q3} 1120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=M3 l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 1 {name=l49 sig_type=std_logic lab=m_t}
C {devices/lab_pin.sym} 800 400 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 840 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {m=4, 0.4 mA, the least that flips in a 62 ps event} 860 450 0 0 0.2 0.2 {}
T {slave, open during an event} 1440 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 -120 0 0 {name=R5 w=1e-6 l=2.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 -150 0 0 {name=l53 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1460 -90 0 0 {name=l54 sig_type=std_logic lab=ocp}
T {as R3} 1490 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -120 0 0 {name=R6 w=1e-6 l=2.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l55 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1700 -90 0 0 {name=l56 sig_type=std_logic lab=ocn}
T {as R3} 1730 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l57 sig_type=std_logic lab=ocn}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l58 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l59 sig_type=std_logic lab=s_ed}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l60 sig_type=std_logic lab=vss}
T {as Q3} 1480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l61 sig_type=std_logic lab=ocp}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l62 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l63 sig_type=std_logic lab=s_ed}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as Q3} 1720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1920 0 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l65 sig_type=std_logic lab=ocn}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l66 sig_type=std_logic lab=ocp}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l67 sig_type=std_logic lab=s_ex}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l68 sig_type=std_logic lab=vss}
T {latch pair, as Q3} 1960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 0 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l69 sig_type=std_logic lab=ocp}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l70 sig_type=std_logic lab=ocn}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l71 sig_type=std_logic lab=s_ex}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as Q3} 2200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 200 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l73 sig_type=std_logic lab=s_ed}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l74 sig_type=std_logic lab=efp}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l75 sig_type=std_logic lab=s_t}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {clock pair, as Q3} 1600 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2040 200 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2060 170 0 1 {name=l77 sig_type=std_logic lab=s_ex}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l78 sig_type=std_logic lab=efn}
C {devices/lab_pin.sym} 2060 230 0 1 {name=l79 sig_type=std_logic lab=s_t}
C {devices/lab_pin.sym} 2060 200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {as Q3} 2080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 400 0 0 {name=M4 l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l81 sig_type=std_logic lab=s_t}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {as M3} 1820 450 0 0 0.2 0.2 {}
T {level converter} 2380 -100 0 0 0.2 0.2 {}
C {xschem/cml2cmos.sym} 2460 0 0 0 {name=x1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l85 sig_type=std_logic lab=ocp}
C {devices/lab_pin.sym} 2400 -10 0 0 {name=l86 sig_type=std_logic lab=ocn}
C {devices/lab_pin.sym} 2400 10 0 0 {name=l87 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l88 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 2440 -70 0 0 {name=l89 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2480 -70 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 70 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 60 0 0 {name=C1 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l92 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 2600 90 0 1 {name=l93 sig_type=std_logic lab=vss}
T {wire estimate, t runs to both counts} 2620 40 0 0 0.2 0.2 {}
T {fine count} 2760 -200 0 0 0.2 0.2 {}
C {xschem/johnson4.sym} 2840 -100 0 0 {name=x2}
C {devices/lab_pin.sym} 2780 -110 0 0 {name=l94 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 2780 -90 0 0 {name=l95 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2900 -130 0 1 {name=l96 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 2900 -110 0 1 {name=l97 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2900 -90 0 1 {name=l98 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2900 -70 0 1 {name=l99 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 2840 -170 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2840 -30 0 1 {name=l101 sig_type=std_logic lab=vss}
T {coarse clock gate} 2760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 240 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 210 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2760 240 0 0 {name=l103 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 2800 270 0 1 {name=l104 sig_type=std_logic lab=tgb}
C {devices/lab_pin.sym} 2800 240 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {1u, nand at 2.7 GHz} 2820 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 240 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 210 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 240 0 0 {name=l107 sig_type=std_logic lab=coarse_en}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l108 sig_type=std_logic lab=tgb}
C {devices/lab_pin.sym} 3020 240 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {minimum, static} 3040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 370 0 1 {name=l110 sig_type=std_logic lab=tgb}
C {devices/lab_pin.sym} 2760 400 0 0 {name=l111 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 2800 430 0 1 {name=l112 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 2800 400 0 1 {name=l113 sig_type=std_logic lab=vss}
T {1u, two in series} 2820 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 560 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 530 0 1 {name=l114 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 2760 560 0 0 {name=l115 sig_type=std_logic lab=coarse_en}
C {devices/lab_pin.sym} 2800 590 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2800 560 0 1 {name=l117 sig_type=std_logic lab=vss}
T {1u, two in series} 2820 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 240 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 210 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 240 0 0 {name=l119 sig_type=std_logic lab=tgb}
C {devices/lab_pin.sym} 3260 270 0 1 {name=l120 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 3260 240 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {1u, one toggle clock} 3280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3260 370 0 1 {name=l122 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l123 sig_type=std_logic lab=tgb}
C {devices/lab_pin.sym} 3260 430 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 400 0 1 {name=l125 sig_type=std_logic lab=vss}
T {0.5u} 3280 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 240 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3500 210 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3460 240 0 0 {name=l127 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3500 270 0 1 {name=l128 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3500 240 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {reset inverter, slow is fine} 3520 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 400 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3500 370 0 1 {name=l130 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3460 400 0 0 {name=l131 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 3500 430 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 400 0 1 {name=l133 sig_type=std_logic lab=vss}
T {minimum} 3520 450 0 0 0.2 0.2 {}
T {coarse prescaler, t/32} 2760 740 0 0 0.2 0.2 {}
C {xschem/cmos_tff.sym} 2840 840 0 0 {name=x3}
C {devices/lab_pin.sym} 2780 830 0 0 {name=l134 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 2780 850 0 0 {name=l135 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2900 840 0 1 {name=l136 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2840 770 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2840 910 0 1 {name=l138 sig_type=std_logic lab=vss}
C {xschem/cmos_tff.sym} 3080 840 0 0 {name=x4}
C {devices/lab_pin.sym} 3020 830 0 0 {name=l139 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3020 850 0 0 {name=l140 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3140 840 0 1 {name=l141 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 3080 770 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 910 0 1 {name=l143 sig_type=std_logic lab=vss}
C {xschem/cmos_tff.sym} 3320 840 0 0 {name=x5}
C {devices/lab_pin.sym} 3260 830 0 0 {name=l144 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 3260 850 0 0 {name=l145 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3380 840 0 1 {name=l146 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 3320 770 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 910 0 1 {name=l148 sig_type=std_logic lab=vss}
C {xschem/cmos_tff.sym} 3560 840 0 0 {name=x6}
C {devices/lab_pin.sym} 3500 830 0 0 {name=l149 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 3500 850 0 0 {name=l150 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3620 840 0 1 {name=l151 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 3560 770 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3560 910 0 1 {name=l153 sig_type=std_logic lab=vss}
C {xschem/cmos_tff.sym} 3800 840 0 0 {name=x7}
C {devices/lab_pin.sym} 3740 830 0 0 {name=l154 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 3740 850 0 0 {name=l155 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 3860 840 0 1 {name=l156 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 3800 770 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3800 910 0 1 {name=l158 sig_type=std_logic lab=vss}
T {coarse count} 4000 740 0 0 0.2 0.2 {}
C {xschem/johnson4.sym} 4080 840 0 0 {name=x8}
C {devices/lab_pin.sym} 4020 830 0 0 {name=l159 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 4020 850 0 0 {name=l160 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 4140 810 0 1 {name=l161 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 4140 830 0 1 {name=l162 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 4140 850 0 1 {name=l163 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 4140 870 0 1 {name=l164 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 4080 770 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4080 910 0 1 {name=l166 sig_type=std_logic lab=vss}
