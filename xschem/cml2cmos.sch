v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1200 -100 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 300 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} -400 -300 0 1 {name=p5 lab=vcc}
C {devices/iopin.sym} -400 -360 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 400 0 1 {name=p7 lab=vss}
N -400 -300 220 -300 {lab=vcc}
N -400 -360 1100 -360 {lab=vdd}
N -400 400 1100 400 {lab=vss}
N -400 300 560 300 {lab=nbias}
T {followers and 0.65 dividers, so a gate stays under 1.2 V with or without bias} -60 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N -400 0 -20 0 {lab=inp}
N 20 -300 20 -30 {lab=vcc}
N 20 30 20 70 {lab=ep}
C {devices/lab_pin.sym} 20 70 0 0 {name=l2 sig_type=std_logic lab=ep}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=R1 w=1e-6 l=13.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.5k} 40 80 0 0 0.2 0.2 {}
N 20 130 20 170 {lab=gp}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R2 w=1e-6 l=24.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {6.5k} 40 180 0 0 0.2 0.2 {}
N 20 230 20 400 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=vss}
N -400 60 160 60 {lab=inn}
N 160 60 160 0 {lab=inn}
N 160 0 180 0 {lab=inn}
N 220 -300 220 -30 {lab=vcc}
N 220 30 220 70 {lab=en}
C {devices/lab_pin.sym} 220 70 0 0 {name=l4 sig_type=std_logic lab=en}
C {sg13g2_pr/rppd.sym} 220 100 0 0 {name=R3 w=1e-6 l=13.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 220 130 220 170 {lab=gn}
C {sg13g2_pr/rppd.sym} 220 200 0 0 {name=R4 w=1e-6 l=24.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 220 230 220 400 {lab=vss}
N 20 140 440 140 {lab=gp}
N 440 140 440 0 {lab=gp}
N 440 0 460 0 {lab=gp}
C {devices/lab_pin.sym} 440 0 0 0 {name=l15 sig_type=std_logic lab=gp}
N 220 160 640 160 {lab=gn}
N 640 160 640 0 {lab=gn}
N 640 0 660 0 {lab=gn}
C {devices/lab_pin.sym} 640 0 0 0 {name=l16 sig_type=std_logic lab=gn}
T {comparator on vdd} 480 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 1 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 380 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 500 -360 500 -230 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -200 0 0 {name=M5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 700 -360 700 -230 {lab=vdd}
N 540 -200 660 -200 {lab=o1}
N 600 -200 600 -140 {lab=o1}
N 600 -140 500 -140 {lab=o1}
N 500 -170 500 -30 {lab=o1}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l7 sig_type=std_logic lab=o1}
N 700 -170 700 -30 {lab=o2}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair} 380 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 0 0 1 {name=l9 sig_type=std_logic lab=vss}
N 500 30 500 100 {lab=cs}
N 700 30 700 100 {lab=cs}
N 500 100 700 100 {lab=cs}
N 600 100 600 170 {lab=cs}
C {devices/lab_pin.sym} 500 100 0 0 {name=l17 sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=M3 l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
T {0.4 mA tail} 620 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 200 0 1 {name=l10 sig_type=std_logic lab=vss}
N 560 200 560 300 {lab=nbias}
N 600 230 600 400 {lab=vss}
T {inverters} 880 -460 0 0 0.3 0.3 {}
N 700 -100 860 -100 {lab=o2}
N 860 -200 860 0 {lab=o2}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l18 sig_type=std_logic lab=o2}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 900 -360 900 -230 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=vss}
N 900 30 900 400 {lab=vss}
N 900 -170 900 -30 {lab=ob}
N 900 -100 1060 -100 {lab=ob}
N 1060 -200 1060 0 {lab=ob}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l19 sig_type=std_logic lab=ob}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 1100 -360 1100 -230 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l14 sig_type=std_logic lab=vss}
N 1100 30 1100 400 {lab=vss}
N 1100 -170 1100 -30 {lab=out}
N 1100 -100 1200 -100 {lab=out}
