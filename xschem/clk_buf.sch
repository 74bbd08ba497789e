v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -920 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -880 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=bn}
T {175 ohm, 0.28 V at 1.6 mA} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l4 sig_type=std_logic lab=bp}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=ce}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input pair, ring load} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l9 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l11 sig_type=std_logic lab=ce}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R3 w=2e-6 l=1.67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l13 sig_type=std_logic lab=ce}
C {devices/lab_pin.sym} 0 30 0 0 {name=l14 sig_type=std_logic lab=ct}
T {drops 0.4 V so the tail drain stays low} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.5u w=4u ng=2 m=15 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} -20 200 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {1.5 mA} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l20 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l22 sig_type=std_logic lab=vss}
T {followers} 640 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l23 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l24 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R4 w=2e-6 l=1.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l28 sig_type=std_logic lab=fp}
T {0.4 V drop at 2 mA} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R5 w=2e-6 l=1.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l30 sig_type=std_logic lab=fn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.5u w=4u ng=2 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l31 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l34 sig_type=std_logic lab=vss}
T {2 mA} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.5u w=4u ng=2 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l35 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l36 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 30 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l38 sig_type=std_logic lab=vss}
