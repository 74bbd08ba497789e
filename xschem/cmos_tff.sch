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
C {devices/lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -40 -300 900 -300 {lab=vdd}
C {devices/lab_pin.sym} -40 300 0 0 {name=l2 sig_type=std_logic lab=vss}
N -40 300 900 300 {lab=vss}
T {clock inverter} 60 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=clk}
N -40 0 40 0 {lab=clk}
N 40 -160 40 160 {lab=clk}
N 40 -160 80 -160 {lab=clk}
N 40 160 80 160 {lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -160 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -190 120 -300 {lab=vdd}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1u, four gate inputs} 130 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 190 120 300 {lab=vss}
C {devices/lab_pin.sym} 120 160 0 1 {name=l5 sig_type=std_logic lab=vss}
T {0.5u} 130 200 0 0 0.2 0.2 {}
N 120 -130 120 130 {lab=ckb}
C {devices/lab_wire.sym} 120 60 0 0 {name=l6 sig_type=std_logic lab=ckb}
N 120 -10 260 -10 {lab=ckb}
N 40 10 260 10 {lab=clk}
C {devices/lab_pin.sym} 240 30 0 0 {name=l7 sig_type=std_logic lab=rstb}
N 240 30 260 30 {lab=rstb}
T {master, open while clk is low} 260 -140 0 0 0.2 0.2 {}
C {xschem/cmos_latch.sym} 320 0 0 0 {name=xm}
N 320 -70 320 -300 {lab=vdd}
N 320 70 320 300 {lab=vss}
N 380 0 460 0 {lab=ym}
C {devices/lab_wire.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=ym}
T {inverter between master and slave} 440 -260 0 0 0.2 0.2 {}
N 460 -160 460 160 {lab=ym}
N 460 -160 500 -160 {lab=ym}
N 460 160 500 160 {lab=ym}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -160 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 -190 540 -300 {lab=vdd}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {0.6u, one latch input} 550 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 190 540 300 {lab=vss}
C {devices/lab_pin.sym} 540 160 0 1 {name=l10 sig_type=std_logic lab=vss}
T {minimum} 550 200 0 0 0.2 0.2 {}
N 540 -130 540 130 {lab=mb}
N 540 -30 660 -30 {lab=mb}
C {devices/lab_wire.sym} 600 -30 0 0 {name=l11 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 640 -10 0 0 {name=l12 sig_type=std_logic lab=clk}
N 640 -10 660 -10 {lab=clk}
C {devices/lab_pin.sym} 640 10 0 0 {name=l13 sig_type=std_logic lab=ckb}
N 640 10 660 10 {lab=ckb}
C {devices/lab_pin.sym} 640 30 0 0 {name=l14 sig_type=std_logic lab=rstb}
N 640 30 660 30 {lab=rstb}
T {slave, open while clk is high} 660 -140 0 0 0.2 0.2 {}
C {xschem/cmos_latch.sym} 720 0 0 0 {name=xs}
N 720 -70 720 -300 {lab=vdd}
N 720 70 720 300 {lab=vss}
N 780 0 860 0 {lab=q}
C {devices/lab_pin.sym} 860 0 0 1 {name=l15 sig_type=std_logic lab=q}
N 820 -240 820 0 {lab=q}
N 220 -240 820 -240 {lab=q}
N 220 -240 220 -30 {lab=q}
N 220 -30 260 -30 {lab=q}
