v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
T {followers and 0.65 dividers: gates stay under 1.2 V with or without bias} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R1 w=1e-6 l=13.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 20 230 0 0 {name=l10 sig_type=std_logic lab=gp}
T {3.5k} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 400 0 0 {name=R2 w=1e-6 l=24.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l12 sig_type=std_logic lab=vss}
T {6.5k} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 200 0 0 {name=R3 w=1e-6 l=13.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 230 0 0 {name=l14 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 220 400 0 0 {name=R4 w=1e-6 l=24.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l15 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 220 430 0 0 {name=l16 sig_type=std_logic lab=vss}
T {comparator on vdd} 600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {mirror load} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 230 0 1 {name=l27 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {input pair} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l29 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 820 230 0 1 {name=l31 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 820 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M3 l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l33 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 680 400 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {0.4 mA tail} 740 340 0 0 0.2 0.2 {}
T {inverters} 1100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l38 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l39 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l41 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l42 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l46 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l47 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l50 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l52 sig_type=std_logic lab=vss}
