v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -960 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -600 -920 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -600 -880 0 0 {name=p3 lab=clkp}
C {devices/ipin.sym} -600 -840 0 0 {name=p4 lab=clkn}
C {devices/opin.sym} -600 -800 0 0 {name=p5 lab=qp}
C {devices/opin.sym} -600 -760 0 0 {name=p6 lab=qn}
C {devices/ipin.sym} -600 -720 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -600 -680 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -600 -640 0 0 {name=p9 lab=vss}
T {master tracks while clkp is low, slave while it is high} -600 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RM1 w=4e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=mp}
T {128 ohm, 270 mV at 2.1 mA} 20 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RM2 w=4e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l4 sig_type=std_logic lab=mn}
C {devices/capa.sym} 400 -400 0 0 {name=CM1 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l5 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 -400 0 0 {name=CM2 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l7 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=m_ed}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {track pair} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 sig_type=std_logic lab=m_ed}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l17 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l19 sig_type=std_logic lab=m_eh}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {hold pair} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=QM4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l21 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l23 sig_type=std_logic lab=m_eh}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=QM5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l25 sig_type=std_logic lab=m_ed}
C {devices/lab_pin.sym} 80 0 0 0 {name=l26 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 120 30 0 1 {name=l27 sig_type=std_logic lab=m_tail}
C {devices/lab_pin.sym} 120 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {clock pair, follower level} 140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=QM6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l29 sig_type=std_logic lab=m_eh}
C {devices/lab_pin.sym} 480 0 0 0 {name=l30 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 520 30 0 1 {name=l31 sig_type=std_logic lab=m_tail}
C {devices/lab_pin.sym} 520 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MM1 l=0.5u w=4u ng=2 m=19 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l33 sig_type=std_logic lab=m_tail}
C {devices/lab_pin.sym} 280 200 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2 mA tail, 19 units with the mirror offset} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=RS1 w=4e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l37 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l38 sig_type=std_logic lab=qp}
T {load} 1420 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=RS2 w=4e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l39 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l40 sig_type=std_logic lab=qn}
C {devices/capa.sym} 1800 -400 0 0 {name=CS1 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l41 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 -400 0 0 {name=CS2 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l43 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -200 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l45 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l46 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l47 sig_type=std_logic lab=s_ed}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {track pair} 1440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l49 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l50 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l51 sig_type=std_logic lab=s_ed}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 -200 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l53 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l54 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l55 sig_type=std_logic lab=s_eh}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {hold pair} 1840 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -200 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l57 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l58 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l59 sig_type=std_logic lab=s_eh}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QS5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l61 sig_type=std_logic lab=s_ed}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l62 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l63 sig_type=std_logic lab=s_tail}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l64 sig_type=std_logic lab=vss}
T {clock pair, follower level} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 0 0 0 {name=QS6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l65 sig_type=std_logic lab=s_eh}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l66 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l67 sig_type=std_logic lab=s_tail}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MS1 l=0.5u w=4u ng=2 m=19 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l69 sig_type=std_logic lab=s_tail}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {2 mA tail, 19 units with the mirror offset} 1740 140 0 0 0.2 0.2 {}
