v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=rstb}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {toggles on the rising clock edge. the inverter sits between master and slave, so reset (q high) holds at either clock level} -400 -480 0 0 0.2 0.2 {}
T {clock inverter} -20 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1u, four gate inputs} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.5u} 40 250 0 0 0.2 0.2 {}
T {master, open while clk is low} 220 -110 0 0 0.2 0.2 {}
C {xschem/cmos_latch.sym} 300 0 0 0 {name=xm}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l9 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 240 10 0 0 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 240 30 0 0 {name=l12 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 360 0 0 1 {name=l13 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 70 0 1 {name=l15 sig_type=std_logic lab=vss}
T {slave, open while clk is high} 500 -110 0 0 0.2 0.2 {}
C {xschem/cmos_latch.sym} 580 0 0 0 {name=xs}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l16 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l17 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 10 0 0 {name=l18 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 520 30 0 0 {name=l19 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 640 0 0 1 {name=l20 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 70 0 1 {name=l22 sig_type=std_logic lab=vss}
T {inverter between master and slave} 780 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l24 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 820 30 0 1 {name=l25 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {0.6u, one latch input} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l27 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 780 200 0 0 {name=l28 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 820 230 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {minimum} 840 250 0 0 0.2 0.2 {}
