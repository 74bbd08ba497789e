v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=ap}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=an}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=bp}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=bn}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=sp}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=sn}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} -100 -400 0 1 {name=p10 lab=vcc}
C {devices/iopin.sym} -100 260 0 1 {name=p11 lab=vss}
T {ap and bp pull outp low, an and bn pull outn low, sp or sn picks the pair that conducts} -400 -680 0 0 0.2 0.2 {}
N -100 -400 100 -400 {lab=vcc}
N 100 -400 200 -400 {lab=vcc}
N -100 260 300 260 {lab=vss}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R1 w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {434 ohm, 270 mV at 0.63 mA} -180 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R2 w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 100 -400 100 -330 {lab=vcc}
N 200 -400 200 -330 {lab=vcc}
N 100 -270 100 -200 {lab=outp}
N 100 -200 100 -130 {lab=outp}
N 100 -200 400 -200 {lab=outp}
N 400 -200 400 -130 {lab=outp}
N 200 -270 200 -240 {lab=outn}
N 200 -240 500 -240 {lab=outn}
N 200 -240 200 -130 {lab=outn}
N 500 -240 500 -130 {lab=outn}
C {devices/lab_pin.sym} 400 -200 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l2 sig_type=std_logic lab=outn}
C {sg13g2_pr/npn13G2.sym} 80 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 220 -100 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 380 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 520 -100 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l3 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l4 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l5 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l6 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l10 sig_type=std_logic lab=vss}
N 100 -70 100 -40 {lab=l}
N 200 -70 200 -40 {lab=l}
N 100 -40 150 -40 {lab=l}
N 150 -40 200 -40 {lab=l}
N 150 -40 150 0 {lab=l}
C {devices/lab_pin.sym} 150 -40 0 1 {name=l11 sig_type=std_logic lab=l}
N 400 -70 400 -40 {lab=r}
N 500 -70 500 -40 {lab=r}
N 400 -40 450 -40 {lab=r}
N 450 -40 500 -40 {lab=r}
N 450 -40 450 0 {lab=r}
C {devices/lab_pin.sym} 450 -40 0 1 {name=l12 sig_type=std_logic lab=r}
C {sg13g2_pr/npn13G2.sym} 130 30 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 470 30 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 110 30 0 0 {name=l13 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 490 30 0 1 {name=l14 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 150 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 30 0 0 {name=l16 sig_type=std_logic lab=vss}
N 150 60 150 100 {lab=t}
N 450 60 450 100 {lab=t}
N 150 100 300 100 {lab=t}
N 300 100 450 100 {lab=t}
N 300 100 300 140 {lab=t}
C {devices/lab_pin.sym} 300 100 0 1 {name=l17 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 170 0 0 {name=M1 l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
T {0.6 mA} 320 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 170 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 300 170 0 1 {name=l19 sig_type=std_logic lab=vss}
N 300 200 300 260 {lab=vss}
