v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=clkp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=clkn}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=outn}
C {devices/opin.sym} -300 -520 0 0 {name=p8 lab=ocp}
C {devices/opin.sym} -300 -480 0 0 {name=p9 lab=ocn}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
T {0.7 mA a latch, 400 ohm for 280 mV} 0 -120 0 0 0.2 0.2 {}
T {master: transparent while clk low, fed inverted from the slave} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rm1 w=1e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=mp}
T {load} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rm2 w=1e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=mn}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qm1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ocn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=m_ed}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {data pair} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qm2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 sig_type=std_logic lab=ocp}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 sig_type=std_logic lab=m_ed}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Qm3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l13 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=m_ex}
C {devices/lab_pin.sym} 420 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cross pair} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Qm4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l17 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 620 230 0 1 {name=l19 sig_type=std_logic lab=m_ex}
C {devices/lab_pin.sym} 620 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=Qm5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 370 0 1 {name=l21 sig_type=std_logic lab=m_ed}
C {devices/lab_pin.sym} 80 400 0 0 {name=l22 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 120 430 0 1 {name=l23 sig_type=std_logic lab=m_tail}
C {devices/lab_pin.sym} 120 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {clock pair} 140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 400 0 0 {name=Qm6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 370 0 1 {name=l25 sig_type=std_logic lab=m_ex}
C {devices/lab_pin.sym} 480 400 0 0 {name=l26 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 520 430 0 1 {name=l27 sig_type=std_logic lab=m_tail}
C {devices/lab_pin.sym} 520 400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mm1 l=0.5u w=4u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l29 sig_type=std_logic lab=m_tail}
C {devices/lab_pin.sym} 280 600 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {tail} 340 540 0 0 0.2 0.2 {}
T {slave: transparent while clk high} 1000 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rs1 w=1e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l33 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l34 sig_type=std_logic lab=ocp}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rs2 w=1e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l36 sig_type=std_logic lab=ocn}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=Qs1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l37 sig_type=std_logic lab=ocn}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l39 sig_type=std_logic lab=s_ed}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Qs2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l41 sig_type=std_logic lab=ocp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l43 sig_type=std_logic lab=s_ed}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=Qs3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l45 sig_type=std_logic lab=ocn}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 sig_type=std_logic lab=ocp}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l47 sig_type=std_logic lab=s_ex}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=Qs4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l49 sig_type=std_logic lab=ocp}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l50 sig_type=std_logic lab=ocn}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l51 sig_type=std_logic lab=s_ex}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 400 0 0 {name=Qs5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l53 sig_type=std_logic lab=s_ed}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l54 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l55 sig_type=std_logic lab=s_tail}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=Qs6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l57 sig_type=std_logic lab=s_ex}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l58 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l59 sig_type=std_logic lab=s_tail}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=Ms1 l=0.5u w=4u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l61 sig_type=std_logic lab=s_tail}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {followers 0.8 mA, rppd keeps the tail drain under 1 V} 2000 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Qf1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l66 sig_type=std_logic lab=ocp}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l67 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2020 200 0 0 {name=Rf1 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l70 sig_type=std_logic lab=outp_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mf1 l=0.5u w=4u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l71 sig_type=std_logic lab=outp_r}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l72 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=Qf2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l75 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l76 sig_type=std_logic lab=ocn}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l77 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2220 200 0 0 {name=Rf2 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l79 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l80 sig_type=std_logic lab=outn_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=Mf2 l=0.5u w=4u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l81 sig_type=std_logic lab=outn_r}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l84 sig_type=std_logic lab=vss}
