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
C {devices/iopin.sym} 600 -200 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} 600 -240 0 0 {name=p8 lab=outn}
C {devices/iopin.sym} 300 160 0 0 {name=p9 lab=t}
C {devices/iopin.sym} -400 -360 0 0 {name=p10 lab=vss}
T {ap and bp pull outp low, an and bn pull outn low, sp or sn picks the pair that conducts} -400 -680 0 0 0.2 0.2 {}
N 100 -200 100 -130 {lab=outp}
N 100 -200 400 -200 {lab=outp}
N 400 -200 400 -130 {lab=outp}
N 400 -200 600 -200 {lab=outp}
N 200 -240 500 -240 {lab=outn}
N 200 -240 200 -130 {lab=outn}
N 500 -240 500 -130 {lab=outn}
N 500 -240 600 -240 {lab=outn}
C {sg13g2_pr/npn13G2.sym} 80 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 220 -100 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 380 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 520 -100 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l1 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l2 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l3 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l4 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
N 100 -70 100 -40 {lab=l}
N 200 -70 200 -40 {lab=l}
N 100 -40 150 -40 {lab=l}
N 150 -40 200 -40 {lab=l}
N 150 -40 150 0 {lab=l}
C {devices/lab_pin.sym} 150 -40 0 1 {name=l9 sig_type=std_logic lab=l}
N 400 -70 400 -40 {lab=r}
N 500 -70 500 -40 {lab=r}
N 400 -40 450 -40 {lab=r}
N 450 -40 500 -40 {lab=r}
N 450 -40 450 0 {lab=r}
C {devices/lab_pin.sym} 450 -40 0 1 {name=l10 sig_type=std_logic lab=r}
C {sg13g2_pr/npn13G2.sym} 130 30 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 470 30 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 110 30 0 0 {name=l11 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 490 30 0 1 {name=l12 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 150 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 30 0 0 {name=l14 sig_type=std_logic lab=vss}
N 150 60 150 100 {lab=t}
N 450 60 450 100 {lab=t}
N 150 100 300 100 {lab=t}
N 300 100 450 100 {lab=t}
N 300 100 300 160 {lab=t}
