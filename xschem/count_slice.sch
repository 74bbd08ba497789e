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
T {the toggle t changes once an event; the fine count steps on both of its edges, the coarse count on both edges of t/32} -400 -760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l1 sig_type=std_logic lab=vcc}
N -40 -500 2040 -500 {lab=vcc}
C {devices/lab_pin.sym} 4440 -560 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 2080 -560 4440 -560 {lab=vdd}
C {devices/lab_pin.sym} -40 600 0 0 {name=l3 sig_type=std_logic lab=vss}
N -40 600 4440 600 {lab=vss}
C {devices/lab_pin.sym} 0 300 0 0 {name=l4 sig_type=std_logic lab=nbias}
N 0 300 1980 300 {lab=nbias}
T {event followers} 40 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l5 sig_type=std_logic lab=evp}
N 40 -200 80 -200 {lab=evp}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 120 -230 120 -500 {lab=vcc}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l6 sig_type=std_logic lab=vss}
T {Nx=1 at 0.1 mA, light load on the detector} -20 -270 0 0 0.2 0.2 {}
N 120 -170 120 -30 {lab=efp}
C {devices/lab_wire.sym} 120 -120 0 0 {name=l7 sig_type=std_logic lab=efp}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R1 w=1e-6 l=19.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5k keeps the mirror drain under 1.32 V} 130 10 0 0 0.2 0.2 {}
N 120 30 120 170 {lab=efp_r}
C {devices/lab_wire.sym} 120 100 0 0 {name=l8 sig_type=std_logic lab=efp_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 200 80 200 {lab=nbias}
N 60 200 60 300 {lab=nbias}
C {devices/lab_pin.sym} 120 200 0 1 {name=l9 sig_type=std_logic lab=vss}
N 120 230 120 600 {lab=vss}
T {one unit, 0.1 mA} 130 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l10 sig_type=std_logic lab=evn}
N 240 -200 280 -200 {lab=evn}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 320 -230 320 -500 {lab=vcc}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
T {as Q1} 330 -250 0 0 0.2 0.2 {}
N 320 -170 320 -30 {lab=efn}
C {devices/lab_wire.sym} 320 -120 0 0 {name=l12 sig_type=std_logic lab=efn}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R2 w=1e-6 l=19.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {as R1} 330 10 0 0 0.2 0.2 {}
N 320 30 320 170 {lab=efn_r}
C {devices/lab_wire.sym} 320 100 0 0 {name=l13 sig_type=std_logic lab=efn_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 200 280 200 {lab=nbias}
N 260 200 260 300 {lab=nbias}
C {devices/lab_pin.sym} 320 200 0 1 {name=l14 sig_type=std_logic lab=vss}
N 320 230 320 600 {lab=vss}
T {one unit} 330 240 0 0 0.2 0.2 {}
N 120 -80 1340 -80 {lab=efp}
N 320 -60 1660 -60 {lab=efn}
T {CML toggle, master open between events} 560 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -400 0 0 {name=R3 w=1e-6 l=2.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 620 -430 620 -500 {lab=vcc}
T {750 ohm, 300 mV at 0.4 mA} 630 -420 0 0 0.2 0.2 {}
N 620 -370 620 -230 {lab=mp}
C {devices/lab_wire.sym} 620 -280 0 0 {name=l15 sig_type=std_logic lab=mp}
C {sg13g2_pr/rppd.sym} 780 -400 0 0 {name=R4 w=1e-6 l=2.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 -430 780 -500 {lab=vcc}
T {as R3} 790 -420 0 0 0.2 0.2 {}
N 780 -370 780 -230 {lab=mn}
C {devices/lab_wire.sym} 780 -280 0 0 {name=l16 sig_type=std_logic lab=mn}
N 620 -320 1200 -320 {lab=mp}
N 780 -300 1240 -300 {lab=mn}
N 540 -460 540 -200 {lab=ocp}
N 540 -200 580 -200 {lab=ocp}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l17 sig_type=std_logic lab=vss}
T {as Q3} 630 -160 0 0 0.2 0.2 {}
N 700 -440 700 -200 {lab=ocn}
N 700 -200 740 -200 {lab=ocn}
C {sg13g2_pr/npn13G2.sym} 760 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {Nx=1, 0.4 mA is near its peak ft} 790 -190 0 0 0.2 0.2 {}
N 620 -170 620 -120 {lab=m_ed}
N 780 -170 780 -120 {lab=m_ed}
N 620 -120 780 -120 {lab=m_ed}
C {devices/lab_wire.sym} 660 -120 0 0 {name=l19 sig_type=std_logic lab=m_ed}
N 860 -320 860 -200 {lab=mp}
N 860 -200 900 -200 {lab=mp}
N 940 -300 940 -230 {lab=mn}
C {sg13g2_pr/npn13G2.sym} 920 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {latch pair, as Q3} 870 -270 0 0 0.2 0.2 {}
N 1020 -300 1020 -200 {lab=mn}
N 1020 -200 1060 -200 {lab=mn}
N 1100 -320 1100 -230 {lab=mp}
C {sg13g2_pr/npn13G2.sym} 1080 -200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l21 sig_type=std_logic lab=vss}
T {as Q3} 1110 -190 0 0 0.2 0.2 {}
N 940 -170 940 -120 {lab=m_ex}
N 1100 -170 1100 -120 {lab=m_ex}
N 940 -120 1100 -120 {lab=m_ex}
C {devices/lab_wire.sym} 980 -120 0 0 {name=l22 sig_type=std_logic lab=m_ex}
N 700 -120 700 -30 {lab=m_ed}
N 640 -60 640 0 {lab=efn}
N 640 0 660 0 {lab=efn}
C {sg13g2_pr/npn13G2.sym} 680 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 700 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {clock pair, as Q3} 710 10 0 0 0.2 0.2 {}
N 1020 -120 1020 -30 {lab=m_ex}
N 960 -80 960 0 {lab=efp}
N 960 0 980 0 {lab=efp}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as Q3} 1030 10 0 0 0.2 0.2 {}
N 700 30 700 80 {lab=m_t}
N 1020 30 1020 80 {lab=m_t}
N 700 80 1020 80 {lab=m_t}
C {devices/lab_wire.sym} 780 80 0 0 {name=l25 sig_type=std_logic lab=m_t}
N 860 80 860 170 {lab=m_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=M3 l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
N 800 200 820 200 {lab=nbias}
N 800 200 800 300 {lab=nbias}
C {devices/lab_pin.sym} 860 200 0 1 {name=l26 sig_type=std_logic lab=vss}
N 860 230 860 600 {lab=vss}
T {m=4, 0.4 mA, the least that flips in a 62 ps event} 870 240 0 0 0.2 0.2 {}
T {slave, open during an event} 1300 -620 0 0 0.2 0.2 {}
N 1200 -320 1200 -200 {lab=mp}
N 1200 -200 1280 -200 {lab=mp}
C {sg13g2_pr/rppd.sym} 1320 -400 0 0 {name=R6 w=1e-6 l=2.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1320 -430 1320 -500 {lab=vcc}
T {as R3} 1330 -420 0 0 0.2 0.2 {}
N 1320 -370 1320 -230 {lab=ocn}
C {devices/lab_wire.sym} 1320 -280 0 0 {name=l27 sig_type=std_logic lab=ocn}
C {sg13g2_pr/npn13G2.sym} 1300 -200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as Q3} 1330 -190 0 0 0.2 0.2 {}
N 1240 -300 1240 -260 {lab=mn}
N 1240 -260 1400 -260 {lab=mn}
N 1400 -260 1400 -200 {lab=mn}
N 1400 -200 1440 -200 {lab=mn}
C {sg13g2_pr/rppd.sym} 1480 -400 0 0 {name=R5 w=1e-6 l=2.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1480 -430 1480 -500 {lab=vcc}
T {as R3} 1490 -420 0 0 0.2 0.2 {}
N 1480 -370 1480 -230 {lab=ocp}
C {devices/lab_wire.sym} 1480 -280 0 0 {name=l29 sig_type=std_logic lab=ocp}
C {sg13g2_pr/npn13G2.sym} 1460 -200 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1480 -200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {as Q3} 1490 -190 0 0 0.2 0.2 {}
N 1320 -320 1940 -320 {lab=ocn}
N 1480 -300 1960 -300 {lab=ocp}
N 1360 -440 1360 -320 {lab=ocn}
N 700 -440 1360 -440 {lab=ocn}
N 1860 -460 1860 -300 {lab=ocp}
N 540 -460 1860 -460 {lab=ocp}
N 1640 -320 1640 -230 {lab=ocn}
N 1560 -300 1560 -200 {lab=ocp}
N 1560 -200 1600 -200 {lab=ocp}
C {sg13g2_pr/npn13G2.sym} 1620 -200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1640 -200 0 1 {name=l31 sig_type=std_logic lab=vss}
T {latch pair, as Q3} 1570 -270 0 0 0.2 0.2 {}
N 1720 -320 1720 -200 {lab=ocn}
N 1720 -200 1760 -200 {lab=ocn}
N 1800 -300 1800 -230 {lab=ocp}
C {sg13g2_pr/npn13G2.sym} 1780 -200 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as Q3} 1810 -190 0 0 0.2 0.2 {}
N 1320 -170 1320 -120 {lab=s_ed}
N 1480 -170 1480 -120 {lab=s_ed}
N 1320 -120 1480 -120 {lab=s_ed}
C {devices/lab_wire.sym} 1360 -120 0 0 {name=l33 sig_type=std_logic lab=s_ed}
N 1640 -170 1640 -120 {lab=s_ex}
N 1800 -170 1800 -120 {lab=s_ex}
N 1640 -120 1800 -120 {lab=s_ex}
C {devices/lab_wire.sym} 1680 -120 0 0 {name=l34 sig_type=std_logic lab=s_ex}
N 1400 -120 1400 -30 {lab=s_ed}
N 1340 -80 1340 0 {lab=efp}
N 1340 0 1360 0 {lab=efp}
C {sg13g2_pr/npn13G2.sym} 1380 0 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l35 sig_type=std_logic lab=vss}
T {clock pair, as Q3} 1410 10 0 0 0.2 0.2 {}
N 1720 -120 1720 -30 {lab=s_ex}
N 1660 -60 1660 0 {lab=efn}
N 1660 0 1680 0 {lab=efn}
C {sg13g2_pr/npn13G2.sym} 1700 0 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as Q3} 1730 10 0 0 0.2 0.2 {}
N 1400 30 1400 80 {lab=s_t}
N 1720 30 1720 80 {lab=s_t}
N 1400 80 1720 80 {lab=s_t}
C {devices/lab_wire.sym} 1480 80 0 0 {name=l37 sig_type=std_logic lab=s_t}
N 1560 80 1560 170 {lab=s_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=M4 l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
N 1500 200 1520 200 {lab=nbias}
N 1500 200 1500 300 {lab=nbias}
C {devices/lab_pin.sym} 1560 200 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1560 230 1560 600 {lab=vss}
T {as M3} 1570 240 0 0 0.2 0.2 {}
T {level converter} 1980 -380 0 0 0.2 0.2 {}
N 1960 -300 1960 -230 {lab=ocp}
N 1960 -230 2000 -230 {lab=ocp}
N 1940 -320 1940 -210 {lab=ocn}
N 1940 -210 2000 -210 {lab=ocn}
N 1980 -190 2000 -190 {lab=nbias}
N 1980 -190 1980 300 {lab=nbias}
C {xschem/cml2cmos.sym} 2060 -200 0 0 {name=x1}
N 2040 -270 2040 -500 {lab=vcc}
N 2080 -270 2080 -560 {lab=vdd}
N 2060 -130 2060 600 {lab=vss}
N 2120 -200 2280 -200 {lab=t}
C {devices/lab_wire.sym} 2160 -200 0 0 {name=l39 sig_type=std_logic lab=t}
N 2200 -200 2200 -130 {lab=t}
C {devices/capa.sym} 2200 -100 0 0 {name=C1 m=1 value=10f lvs_ignore=open}
N 2200 -70 2200 600 {lab=vss}
T {wire estimate, t runs to both counts} 2210 -60 0 0 0.2 0.2 {}
T {fine count} 2340 -420 0 0 0.2 0.2 {}
N 2280 -310 2280 100 {lab=t}
N 2280 -310 2340 -310 {lab=t}
C {devices/lab_pin.sym} 2300 -200 0 0 {name=l40 sig_type=std_logic lab=rst}
N 2300 -290 2300 -200 {lab=rst}
N 2300 -290 2340 -290 {lab=rst}
N 2300 -200 3040 -200 {lab=rst}
C {xschem/johnson4.sym} 2400 -300 0 0 {name=x2}
N 2400 -370 2400 -560 {lab=vdd}
N 2400 -230 2400 600 {lab=vss}
N 2460 -330 2520 -330 {lab=f0}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l41 sig_type=std_logic lab=f0}
N 2460 -310 2520 -310 {lab=f1}
C {devices/lab_pin.sym} 2520 -310 0 1 {name=l42 sig_type=std_logic lab=f1}
N 2460 -290 2520 -290 {lab=f2}
C {devices/lab_pin.sym} 2520 -290 0 1 {name=l43 sig_type=std_logic lab=f2}
N 2460 -270 2520 -270 {lab=f3}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l44 sig_type=std_logic lab=f3}
T {coarse clock gate} 2580 -180 0 0 0.2 0.2 {}
N 2280 100 2580 100 {lab=t}
N 2540 -100 2540 100 {lab=t}
N 2540 -100 2580 -100 {lab=t}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2620 -130 2620 -560 {lab=vdd}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {1u, nand at 2.7 GHz} 2630 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -160 0 0 {name=l46 sig_type=std_logic lab=coarse_en}
N 2720 -160 2720 280 {lab=coarse_en}
N 2720 -100 2740 -100 {lab=coarse_en}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2780 -130 2780 -560 {lab=vdd}
C {devices/lab_pin.sym} 2780 -100 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {minimum, static} 2790 -150 0 0 0.2 0.2 {}
N 2620 -70 2620 70 {lab=tgb}
N 2780 -70 2780 0 {lab=tgb}
N 2620 0 2860 0 {lab=tgb}
C {devices/lab_wire.sym} 2680 0 0 0 {name=l48 sig_type=std_logic lab=tgb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l49 sig_type=std_logic lab=vss}
T {1u, two in series} 2630 110 0 0 0.2 0.2 {}
N 2620 130 2620 190 {lab=ga}
C {devices/lab_wire.sym} 2620 160 3 0 {name=l50 sig_type=std_logic lab=ga}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 220 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2560 220 2580 220 {lab=coarse_en}
N 2560 220 2560 280 {lab=coarse_en}
N 2560 280 2720 280 {lab=coarse_en}
C {devices/lab_pin.sym} 2620 220 0 1 {name=l51 sig_type=std_logic lab=vss}
N 2620 250 2620 600 {lab=vss}
T {1u, two in series} 2630 230 0 0 0.2 0.2 {}
N 2860 -100 2860 100 {lab=tgb}
N 2860 -100 2880 -100 {lab=tgb}
N 2860 100 2880 100 {lab=tgb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 -130 2920 -560 {lab=vdd}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {1u, one toggle clock} 2930 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 100 0 1 {name=l53 sig_type=std_logic lab=vss}
N 2920 130 2920 600 {lab=vss}
T {0.5u} 2930 140 0 0 0.2 0.2 {}
N 2920 -70 2920 70 {lab=tg}
N 2920 0 3000 0 {lab=tg}
C {devices/lab_wire.sym} 2960 0 0 0 {name=l54 sig_type=std_logic lab=tg}
T {reset inverter, slow is fine} 3060 -260 0 0 0.2 0.2 {}
N 3040 -200 3040 540 {lab=rst}
N 3040 -100 3080 -100 {lab=rst}
N 3040 100 3080 100 {lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -100 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3120 -130 3120 -560 {lab=vdd}
C {devices/lab_pin.sym} 3120 -100 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {0.6u} 3130 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 100 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 100 0 1 {name=l56 sig_type=std_logic lab=vss}
N 3120 130 3120 600 {lab=vss}
T {minimum} 3130 140 0 0 0.2 0.2 {}
N 3120 -70 3120 70 {lab=rstb}
N 3120 0 3180 0 {lab=rstb}
C {devices/lab_wire.sym} 3150 0 0 0 {name=l57 sig_type=std_logic lab=rstb}
N 3180 0 3180 500 {lab=rstb}
N 3180 500 4020 500 {lab=rstb}
T {coarse prescaler, t/32} 3240 280 0 0 0.2 0.2 {}
N 3000 0 3000 390 {lab=tg}
N 3000 390 3240 390 {lab=tg}
N 3220 500 3220 410 {lab=rstb}
N 3220 410 3240 410 {lab=rstb}
C {xschem/cmos_tff.sym} 3300 400 0 0 {name=x3}
N 3300 330 3300 -560 {lab=vdd}
N 3300 470 3300 600 {lab=vss}
N 3360 400 3400 400 {lab=s1}
C {devices/lab_wire.sym} 3380 400 0 0 {name=l58 sig_type=std_logic lab=s1}
N 3400 390 3400 400 {lab=s1}
N 3400 390 3440 390 {lab=s1}
N 3420 500 3420 410 {lab=rstb}
N 3420 410 3440 410 {lab=rstb}
C {xschem/cmos_tff.sym} 3500 400 0 0 {name=x4}
N 3500 330 3500 -560 {lab=vdd}
N 3500 470 3500 600 {lab=vss}
N 3560 400 3600 400 {lab=s2}
C {devices/lab_wire.sym} 3580 400 0 0 {name=l59 sig_type=std_logic lab=s2}
N 3600 390 3600 400 {lab=s2}
N 3600 390 3640 390 {lab=s2}
N 3620 500 3620 410 {lab=rstb}
N 3620 410 3640 410 {lab=rstb}
C {xschem/cmos_tff.sym} 3700 400 0 0 {name=x5}
N 3700 330 3700 -560 {lab=vdd}
N 3700 470 3700 600 {lab=vss}
N 3760 400 3800 400 {lab=s3}
C {devices/lab_wire.sym} 3780 400 0 0 {name=l60 sig_type=std_logic lab=s3}
N 3800 390 3800 400 {lab=s3}
N 3800 390 3840 390 {lab=s3}
N 3820 500 3820 410 {lab=rstb}
N 3820 410 3840 410 {lab=rstb}
C {xschem/cmos_tff.sym} 3900 400 0 0 {name=x6}
N 3900 330 3900 -560 {lab=vdd}
N 3900 470 3900 600 {lab=vss}
N 3960 400 4000 400 {lab=s4}
C {devices/lab_wire.sym} 3980 400 0 0 {name=l61 sig_type=std_logic lab=s4}
N 4000 390 4000 400 {lab=s4}
N 4000 390 4040 390 {lab=s4}
N 4020 500 4020 410 {lab=rstb}
N 4020 410 4040 410 {lab=rstb}
C {xschem/cmos_tff.sym} 4100 400 0 0 {name=x7}
N 4100 330 4100 -560 {lab=vdd}
N 4100 470 4100 600 {lab=vss}
N 4160 400 4200 400 {lab=s5}
C {devices/lab_wire.sym} 4180 400 0 0 {name=l62 sig_type=std_logic lab=s5}
N 4200 390 4200 400 {lab=s5}
N 4200 390 4260 390 {lab=s5}
T {coarse count} 4260 280 0 0 0.2 0.2 {}
N 3040 540 4220 540 {lab=rst}
N 4220 410 4220 540 {lab=rst}
N 4220 410 4260 410 {lab=rst}
C {xschem/johnson4.sym} 4320 400 0 0 {name=x8}
N 4320 330 4320 -560 {lab=vdd}
N 4320 470 4320 600 {lab=vss}
N 4380 370 4440 370 {lab=c0}
C {devices/lab_pin.sym} 4440 370 0 1 {name=l63 sig_type=std_logic lab=c0}
N 4380 390 4440 390 {lab=c1}
C {devices/lab_pin.sym} 4440 390 0 1 {name=l64 sig_type=std_logic lab=c1}
N 4380 410 4440 410 {lab=c2}
C {devices/lab_pin.sym} 4440 410 0 1 {name=l65 sig_type=std_logic lab=c2}
N 4380 430 4440 430 {lab=c3}
C {devices/lab_pin.sym} 4440 430 0 1 {name=l66 sig_type=std_logic lab=c3}
