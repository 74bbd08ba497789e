v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -600 0 0 {name=p1 lab=ufp}
C {devices/ipin.sym} -300 -560 0 0 {name=p2 lab=ufn}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=dfp}
C {devices/ipin.sym} -300 -480 0 0 {name=p4 lab=dfn}
C {devices/opin.sym} 700 -200 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -300 -440 0 0 {name=p6 lab=vctl}
C {devices/ipin.sym} -300 -400 0 0 {name=p7 lab=pd}
C {devices/ipin.sym} -300 -360 0 0 {name=p8 lab=ng}
C {devices/ipin.sym} -300 -320 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -100 -400 0 1 {name=p10 lab=vcc}
C {devices/iopin.sym} -300 -280 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -100 200 0 1 {name=p12 lab=vss}
N -100 -400 300 -400 {lab=vcc}
N -100 200 150 200 {lab=vss}
N 150 200 450 200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=MPS l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Icp source} 320 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l2 sig_type=std_logic lab=vcc}
N 300 -400 300 -330 {lab=vcc}
N 300 -270 300 -200 {lab=out}
N 200 -200 300 -200 {lab=out}
N 300 -200 400 -200 {lab=out}
N 400 -200 700 -200 {lab=out}
C {sg13g2_pr/npn13G2.sym} 80 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {sink 1, dumped on up} -120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 -100 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 380 -100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {sink 2, taken on dn} 420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 -100 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l3 sig_type=std_logic lab=ufp}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l4 sig_type=std_logic lab=ufn}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l5 sig_type=std_logic lab=dfp}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l6 sig_type=std_logic lab=dfn}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l10 sig_type=std_logic lab=vss}
N 100 -130 100 -160 {lab=vctl}
C {devices/lab_pin.sym} 100 -160 0 0 {name=l11 sig_type=std_logic lab=vctl}
N 500 -130 500 -160 {lab=vctl}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l12 sig_type=std_logic lab=vctl}
N 200 -130 200 -200 {lab=out}
N 400 -130 400 -200 {lab=out}
N 100 -70 100 -30 {lab=s1}
N 200 -70 200 -30 {lab=s1}
N 0 -30 100 -30 {lab=s1}
N 100 -30 150 -30 {lab=s1}
N 150 -30 200 -30 {lab=s1}
N 150 -30 150 0 {lab=s1}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l13 sig_type=std_logic lab=s1}
N 400 -70 400 -30 {lab=s2}
N 500 -70 500 -30 {lab=s2}
N 400 -30 450 -30 {lab=s2}
N 450 -30 500 -30 {lab=s2}
N 500 -30 600 -30 {lab=s2}
N 450 -30 450 0 {lab=s2}
C {devices/lab_pin.sym} 450 -30 0 1 {name=l14 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -60 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -60 0 1 {name=MU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 30 0 0 {name=MS1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 30 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 110 30 0 0 {name=l21 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 410 30 0 0 {name=l22 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 150 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 30 0 1 {name=l24 sig_type=std_logic lab=vss}
N 150 60 150 200 {lab=vss}
N 450 60 450 200 {lab=vss}
