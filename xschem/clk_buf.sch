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
C {devices/iopin.sym} -100 -500 0 1 {name=p6 lab=vcc}
C {devices/iopin.sym} -100 300 0 1 {name=p7 lab=vss}
N -100 -500 0 -500 {lab=vcc}
N 0 -500 200 -500 {lab=vcc}
N 200 -500 600 -500 {lab=vcc}
N 600 -500 800 -500 {lab=vcc}
N -100 300 100 300 {lab=vss}
N 100 300 600 300 {lab=vss}
N 600 300 800 300 {lab=vss}
T {input pair} -40 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {175 ohm, 0.28 V at 1.6 mA} 20 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -500 0 -430 {lab=vcc}
N 200 -500 200 -430 {lab=vcc}
C {sg13g2_pr/npn13G2.sym} -20 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {ring load} -140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 -200 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 240 -200 0 1 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l4 sig_type=std_logic lab=vss}
N 0 -370 0 -300 {lab=bn}
N 0 -300 0 -230 {lab=bn}
N 200 -370 200 -300 {lab=bp}
N 200 -300 200 -230 {lab=bp}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l5 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l17 sig_type=std_logic lab=bp}
N 0 -170 0 -130 {lab=ce}
N 200 -170 200 -130 {lab=ce}
N 0 -130 100 -130 {lab=ce}
N 100 -130 200 -130 {lab=ce}
N 100 -130 100 -100 {lab=ce}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l18 sig_type=std_logic lab=ce}
C {sg13g2_pr/rppd.sym} 100 -70 0 0 {name=R3 w=2e-6 l=1.67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drops 0.4 V so the tail drain stays low} 120 -90 0 0 0.2 0.2 {}
N 100 -40 100 30 {lab=ct}
C {devices/lab_pin.sym} 100 0 0 1 {name=l19 sig_type=std_logic lab=ct}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=M1 l=0.5u w=4u ng=2 m=15 model=sg13_lv_nmos spiceprefix=X}
T {1.5 mA} 120 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 60 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 100 60 0 1 {name=l7 sig_type=std_logic lab=vss}
N 100 90 100 300 {lab=vss}
T {followers} 560 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 580 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 780 -300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
N 200 -300 560 -300 {lab=bp}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l8 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l10 sig_type=std_logic lab=vss}
N 600 -500 600 -330 {lab=vcc}
N 800 -500 800 -330 {lab=vcc}
N 600 -270 600 -250 {lab=outp}
N 600 -250 600 -230 {lab=outp}
N 800 -270 800 -250 {lab=outn}
N 800 -250 800 -230 {lab=outn}
C {devices/lab_pin.sym} 600 -250 0 1 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 -250 0 1 {name=l12 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R4 w=2e-6 l=1.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.4 V drop at 2 mA} 620 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R5 w=2e-6 l=1.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 -170 600 -90 {lab=fp}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l20 sig_type=std_logic lab=fp}
N 800 -170 800 -90 {lab=fn}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l21 sig_type=std_logic lab=fn}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -60 0 0 {name=M2 l=0.5u w=4u ng=2 m=20 model=sg13_lv_nmos spiceprefix=X}
T {2 mA} 620 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -60 0 0 {name=M3 l=0.5u w=4u ng=2 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
N 600 -30 600 300 {lab=vss}
N 800 -30 800 300 {lab=vss}
