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
C {devices/lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -40 -300 960 -300 {lab=vdd}
C {devices/lab_pin.sym} -40 300 0 0 {name=l2 sig_type=std_logic lab=vss}
N -40 300 960 300 {lab=vss}
T {input gate} 60 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -20 0 0 {name=l3 sig_type=std_logic lab=d}
N -40 -20 20 -20 {lab=d}
N 20 -130 20 70 {lab=d}
N 20 -130 120 -130 {lab=d}
N 20 70 120 70 {lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l4 sig_type=std_logic lab=enb}
N 60 -100 80 -100 {lab=enb}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {1u, twice the nmos for equal edges} 130 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 100 0 0 {name=l6 sig_type=std_logic lab=en}
N 60 100 80 100 {lab=en}
C {devices/lab_pin.sym} 120 100 0 1 {name=l7 sig_type=std_logic lab=vss}
T {0.5u drives one nand input} 130 150 0 0 0.2 0.2 {}
N 120 -70 200 -70 {lab=x}
N 120 130 200 130 {lab=x}
N 200 -70 200 250 {lab=x}
N 200 0 260 0 {lab=x}
T {nand with rstb} 300 -280 0 0 0.2 0.2 {}
N 260 -160 260 60 {lab=x}
N 260 -160 300 -160 {lab=x}
N 260 60 300 60 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -160 0 0 {name=M3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 -190 340 -300 {lab=vdd}
C {devices/lab_pin.sym} 340 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {0.7u, rise near the stacked fall} 350 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -160 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 -190 460 -300 {lab=vdd}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l9 sig_type=std_logic lab=rstb}
N 400 -160 420 -160 {lab=rstb}
C {devices/lab_pin.sym} 460 -160 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {minimum, reset is slow} 470 -220 0 0 0.2 0.2 {}
N 340 -130 340 -80 {lab=y}
N 460 -130 460 -80 {lab=y}
N 340 -80 540 -80 {lab=y}
N 340 -80 340 30 {lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 60 0 1 {name=l11 sig_type=std_logic lab=vss}
T {1u, two in series} 360 20 0 0 0.2 0.2 {}
N 340 90 340 150 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 180 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 180 0 0 {name=l12 sig_type=std_logic lab=rstb}
N 280 180 300 180 {lab=rstb}
C {devices/lab_pin.sym} 340 180 0 1 {name=l13 sig_type=std_logic lab=vss}
N 340 210 340 300 {lab=vss}
T {1u, two in series} 360 200 0 0 0.2 0.2 {}
T {keeper} 580 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l14 sig_type=std_logic lab=y}
N 540 -240 540 60 {lab=y}
N 540 -160 580 -160 {lab=y}
N 540 60 580 60 {lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -190 620 -300 {lab=vdd}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {minimum, only holds x} 630 -220 0 0 0.2 0.2 {}
N 620 -130 620 30 {lab=fb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 60 0 1 {name=l16 sig_type=std_logic lab=vss}
N 620 90 620 300 {lab=vss}
T {minimum} 630 100 0 0 0.2 0.2 {}
N 620 -40 740 -40 {lab=fb}
N 740 -130 740 70 {lab=fb}
N 740 -130 820 -130 {lab=fb}
N 740 70 820 70 {lab=fb}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l17 sig_type=std_logic lab=en}
N 760 -100 780 -100 {lab=en}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {minimum, off while transparent} 830 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 100 0 0 {name=l19 sig_type=std_logic lab=enb}
N 760 100 780 100 {lab=enb}
C {devices/lab_pin.sym} 820 100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum} 830 150 0 0 0.2 0.2 {}
N 820 -70 900 -70 {lab=x}
N 820 130 900 130 {lab=x}
N 900 -70 900 250 {lab=x}
N 200 250 900 250 {lab=x}
C {devices/lab_wire.sym} 160 -70 0 0 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 340 120 3 0 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 680 -40 0 0 {name=l23 sig_type=std_logic lab=fb}
