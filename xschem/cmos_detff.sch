v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=ckb}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=rstb}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {takes d on both clock edges; the output mux always selects the latch that is holding} -400 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -40 -300 720 -300 {lab=vdd}
C {devices/lab_pin.sym} -40 500 0 0 {name=l2 sig_type=std_logic lab=vss}
N -40 500 720 500 {lab=vss}
C {devices/lab_pin.sym} -40 -130 0 0 {name=l3 sig_type=std_logic lab=d}
N -40 -130 140 -130 {lab=d}
N 60 -130 60 220 {lab=d}
N 60 220 140 220 {lab=d}
C {devices/lab_pin.sym} -40 -110 0 0 {name=l4 sig_type=std_logic lab=ck}
N -40 -110 140 -110 {lab=ck}
N 80 -110 80 260 {lab=ck}
N 80 260 140 260 {lab=ck}
C {devices/lab_pin.sym} -40 -90 0 0 {name=l5 sig_type=std_logic lab=ckb}
N -40 -90 140 -90 {lab=ckb}
N 100 -90 100 240 {lab=ckb}
N 100 240 140 240 {lab=ckb}
C {devices/lab_pin.sym} -40 -70 0 0 {name=l6 sig_type=std_logic lab=rstb}
N -40 -70 140 -70 {lab=rstb}
N 120 -70 120 280 {lab=rstb}
N 120 280 140 280 {lab=rstb}
T {latch a holds while ck is low} 140 -240 0 0 0.2 0.2 {}
C {xschem/cmos_latch.sym} 200 -100 0 0 {name=xa}
N 200 -170 200 -300 {lab=vdd}
N 200 -30 200 -10 {lab=vss}
C {devices/lab_pin.sym} 200 -10 0 1 {name=l7 sig_type=std_logic lab=vss}
T {latch b holds while ck is high} 140 120 0 0 0.2 0.2 {}
C {xschem/cmos_latch.sym} 200 250 0 0 {name=xb}
N 200 180 200 160 {lab=vdd}
C {devices/lab_pin.sym} 200 160 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 200 320 200 500 {lab=vss}
N 260 -100 340 -100 {lab=ya}
C {devices/lab_wire.sym} 300 -100 0 0 {name=l9 sig_type=std_logic lab=ya}
N 340 -190 340 10 {lab=ya}
N 340 -190 440 -190 {lab=ya}
N 340 10 440 10 {lab=ya}
N 260 250 340 250 {lab=yb}
C {devices/lab_wire.sym} 300 250 0 0 {name=l10 sig_type=std_logic lab=yb}
N 340 160 340 330 {lab=yb}
N 340 160 440 160 {lab=yb}
N 340 330 440 330 {lab=yb}
T {output mux} 400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -160 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l11 sig_type=std_logic lab=ck}
N 380 -160 400 -160 {lab=ck}
C {devices/lab_pin.sym} 440 -160 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {as M1} 450 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 40 0 0 {name=l13 sig_type=std_logic lab=ckb}
N 380 40 400 40 {lab=ckb}
C {devices/lab_pin.sym} 440 40 0 1 {name=l14 sig_type=std_logic lab=vss}
T {as M2} 450 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 190 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 190 0 0 {name=l15 sig_type=std_logic lab=ckb}
N 380 190 400 190 {lab=ckb}
C {devices/lab_pin.sym} 440 190 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {0.6u, one inverter load} 450 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 360 0 0 {name=l17 sig_type=std_logic lab=ck}
N 380 360 400 360 {lab=ck}
C {devices/lab_pin.sym} 440 360 0 1 {name=l18 sig_type=std_logic lab=vss}
T {0.4u, one inverter load} 450 400 0 0 0.2 0.2 {}
N 440 -130 520 -130 {lab=z}
C {devices/lab_wire.sym} 480 -130 0 0 {name=l19 sig_type=std_logic lab=z}
N 440 70 520 70 {lab=z}
N 440 220 520 220 {lab=z}
N 440 390 520 390 {lab=z}
N 520 -130 520 390 {lab=z}
T {output} 600 -260 0 0 0.2 0.2 {}
N 520 100 580 100 {lab=z}
N 580 -160 580 360 {lab=z}
N 580 -160 600 -160 {lab=z}
N 580 360 600 360 {lab=z}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -160 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 640 -190 640 -300 {lab=vdd}
C {devices/lab_pin.sym} 640 -160 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1.2u, drives two latches, a gate and the port} 650 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 360 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 390 640 500 {lab=vss}
C {devices/lab_pin.sym} 640 360 0 1 {name=l21 sig_type=std_logic lab=vss}
T {0.6u} 650 400 0 0 0.2 0.2 {}
N 640 -130 640 330 {lab=q}
N 640 100 720 100 {lab=q}
C {devices/lab_pin.sym} 720 100 0 1 {name=l22 sig_type=std_logic lab=q}
