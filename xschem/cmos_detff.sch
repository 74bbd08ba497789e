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
T {latch a holds while ck is low} -60 -110 0 0 0.2 0.2 {}
C {xschem/cmos_latch.sym} 0 0 0 0 {name=xa}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -60 -10 0 0 {name=l2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -60 10 0 0 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -60 30 0 0 {name=l4 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 60 0 0 1 {name=l5 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 70 0 1 {name=l7 sig_type=std_logic lab=vss}
T {latch b holds while ck is high} -60 190 0 0 0.2 0.2 {}
C {xschem/cmos_latch.sym} 0 300 0 0 {name=xb}
C {devices/lab_pin.sym} -60 270 0 0 {name=l8 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -60 290 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -60 310 0 0 {name=l10 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -60 330 0 0 {name=l11 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 60 300 0 1 {name=l12 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 0 230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 370 0 1 {name=l14 sig_type=std_logic lab=vss}
T {output mux} 220 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l15 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 260 30 0 1 {name=l17 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 260 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {0.6u, one inverter load} 280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l19 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 260 230 0 1 {name=l21 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 260 200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {0.4u, one inverter load} 280 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l23 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 460 0 0 0 {name=l24 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 500 30 0 1 {name=l25 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 500 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {as M1} 520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l27 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 460 200 0 0 {name=l28 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 500 230 0 1 {name=l29 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 500 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {as M2} 520 250 0 0 0.2 0.2 {}
T {output} 700 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 0 0 0 {name=l32 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 740 30 0 1 {name=l33 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 740 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {1.2u, drives two latches, a gate and the port} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l35 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 700 200 0 0 {name=l36 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 740 230 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 200 0 1 {name=l38 sig_type=std_logic lab=vss}
T {0.6u} 760 250 0 0 0.2 0.2 {}
