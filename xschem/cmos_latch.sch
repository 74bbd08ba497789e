v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=enb}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=rstb}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {inverting latch, transparent while en is high; rstb low forces y high} -400 -480 0 0 0.2 0.2 {}
T {input gate} -20 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1u, twice the nmos for equal edges} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.5u drives one nand input} 40 250 0 0 0.2 0.2 {}
T {nand with rstb} 220 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 260 30 0 1 {name=l11 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 260 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {0.7u, rise near the stacked fall} 280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {minimum, reset is slow} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 200 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 260 230 0 1 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 260 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {1u, two in series} 280 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 400 0 0 {name=l22 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 260 430 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1u, two in series} 280 450 0 0 0.2 0.2 {}
T {keeper} 540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l26 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 580 30 0 1 {name=l27 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 580 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum, only holds x} 600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 170 0 1 {name=l29 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 540 200 0 0 {name=l30 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 580 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum} 600 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum, off while transparent} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l37 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 780 200 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 820 230 0 1 {name=l39 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum} 840 250 0 0 0.2 0.2 {}
