v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=q0}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=q1}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=q2}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=q3}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
T {steps on both clock edges: 0000 0001 0011 0111 1111 1110 1100 1000 (q0 first)} -400 -560 0 0 0.2 0.2 {}
T {q1 takes q2 and (q1 or q3), so every stray state is back on the cycle within five steps} -400 -530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -40 -400 2900 -400 {lab=vdd}
C {devices/lab_pin.sym} -40 600 0 0 {name=l2 sig_type=std_logic lab=vss}
N -40 600 2900 600 {lab=vss}
T {reset} 60 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=rst}
N -40 0 40 0 {lab=rst}
N 40 -200 40 200 {lab=rst}
N 40 -200 80 -200 {lab=rst}
N 40 200 80 200 {lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -230 120 -400 {lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1u, sixteen gate inputs, slow is fine} 130 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 230 120 600 {lab=vss}
C {devices/lab_pin.sym} 120 200 0 1 {name=l5 sig_type=std_logic lab=vss}
T {0.5u} 130 280 0 0 0.2 0.2 {}
N 120 -170 120 170 {lab=rstb}
N 120 0 160 0 {lab=rstb}
C {devices/lab_wire.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=rstb}
N 160 0 160 240 {lab=rstb}
N 160 240 1780 240 {lab=rstb}
T {clock and its complement} 260 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 60 0 0 {name=l7 sig_type=std_logic lab=clk}
N -40 60 240 60 {lab=clk}
N 240 -200 240 200 {lab=clk}
N 240 -200 280 -200 {lab=clk}
N 240 200 280 200 {lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -230 320 -400 {lab=vdd}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {6u, drives ck and ckb} 330 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 230 320 600 {lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l9 sig_type=std_logic lab=vss}
T {3u} 330 280 0 0 0.2 0.2 {}
N 320 -170 320 170 {lab=ca}
N 320 0 440 0 {lab=ca}
C {devices/lab_wire.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=ca}
N 440 -200 440 200 {lab=ca}
N 440 -200 480 -200 {lab=ca}
N 440 200 480 200 {lab=ca}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -230 520 -400 {lab=vdd}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {4u, twelve gates at 5 GHz steps} 530 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 230 520 600 {lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2u} 530 280 0 0 0.2 0.2 {}
N 520 -170 520 170 {lab=ck}
N 520 -100 580 -100 {lab=ck}
C {devices/lab_wire.sym} 550 -100 0 0 {name=l13 sig_type=std_logic lab=ck}
N 580 -320 580 -100 {lab=ck}
N 580 -320 1800 -320 {lab=ck}
T {ckb passes ca through a gate that is always on, so it lags clk by what ck does and the two latches of a flop are never open together} 600 -500 0 0 0.2 0.2 {}
N 320 120 640 120 {lab=ca}
N 640 -230 640 170 {lab=ca}
N 640 -230 720 -230 {lab=ca}
N 640 170 720 170 {lab=ca}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M18 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l14 sig_type=std_logic lab=vss}
N 660 -200 680 -200 {lab=vss}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {3u} 730 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M17 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
N 660 200 680 200 {lab=vdd}
C {devices/lab_pin.sym} 720 200 0 1 {name=l17 sig_type=std_logic lab=vss}
T {3u, matched to M5 and M6 by measurement} 730 160 0 0 0.2 0.2 {}
N 720 -170 800 -170 {lab=ckb}
C {devices/lab_wire.sym} 760 -170 0 0 {name=l18 sig_type=std_logic lab=ckb}
N 720 230 800 230 {lab=ckb}
N 800 -340 800 230 {lab=ckb}
N 800 -340 1820 -340 {lab=ckb}
T {shift register q3 to q0} 940 -160 0 0 0.2 0.2 {}
N 860 -30 860 400 {lab=d3}
N 860 -30 940 -30 {lab=d3}
N 900 -320 900 -10 {lab=ck}
N 900 -10 940 -10 {lab=ck}
N 920 -340 920 10 {lab=ckb}
N 920 10 940 10 {lab=ckb}
N 880 240 880 30 {lab=rstb}
N 880 30 940 30 {lab=rstb}
C {xschem/cmos_detff.sym} 1000 0 0 0 {name=x3}
N 1000 -70 1000 -400 {lab=vdd}
N 1000 70 1000 600 {lab=vss}
N 1060 0 1120 0 {lab=q3}
C {devices/lab_wire.sym} 1080 0 0 0 {name=l19 sig_type=std_logic lab=q3}
N 1120 -30 1120 340 {lab=q3}
N 1120 -30 1240 -30 {lab=q3}
N 1200 -320 1200 -10 {lab=ck}
N 1200 -10 1240 -10 {lab=ck}
N 1220 -340 1220 10 {lab=ckb}
N 1220 10 1240 10 {lab=ckb}
N 1180 240 1180 30 {lab=rstb}
N 1180 30 1240 30 {lab=rstb}
C {xschem/cmos_detff.sym} 1300 0 0 0 {name=x2}
N 1300 -70 1300 -400 {lab=vdd}
N 1300 70 1300 600 {lab=vss}
N 1360 0 1400 0 {lab=q2}
C {devices/lab_wire.sym} 1380 0 0 0 {name=l20 sig_type=std_logic lab=q2}
N 1400 0 1400 320 {lab=q2}
N 1460 -30 1460 440 {lab=d1}
N 1460 -30 1540 -30 {lab=d1}
N 1500 -320 1500 -10 {lab=ck}
N 1500 -10 1540 -10 {lab=ck}
N 1520 -340 1520 10 {lab=ckb}
N 1520 10 1540 10 {lab=ckb}
N 1480 240 1480 30 {lab=rstb}
N 1480 30 1540 30 {lab=rstb}
C {xschem/cmos_detff.sym} 1600 0 0 0 {name=x1}
N 1600 -70 1600 -400 {lab=vdd}
N 1600 70 1600 600 {lab=vss}
N 1660 0 1700 0 {lab=q1}
N 1700 -30 1700 300 {lab=q1}
N 1700 -30 1840 -30 {lab=q1}
C {devices/lab_wire.sym} 1760 -30 0 0 {name=l21 sig_type=std_logic lab=q1}
N 1800 -320 1800 -10 {lab=ck}
N 1800 -10 1840 -10 {lab=ck}
N 1820 -340 1820 10 {lab=ckb}
N 1820 10 1840 10 {lab=ckb}
N 1780 240 1780 30 {lab=rstb}
N 1780 30 1840 30 {lab=rstb}
C {xschem/cmos_detff.sym} 1900 0 0 0 {name=x0}
N 1900 -70 1900 -400 {lab=vdd}
N 1900 70 1900 600 {lab=vss}
N 1960 0 2140 0 {lab=q0}
C {devices/lab_wire.sym} 2040 0 0 0 {name=l22 sig_type=std_logic lab=q0}
N 1400 320 2360 320 {lab=q2}
N 1700 300 2340 300 {lab=q1}
N 1120 340 2560 340 {lab=q3}
N 860 400 2260 400 {lab=d3}
N 1460 440 2860 440 {lab=d1}
T {feedback, q3 takes not q0} 2100 -360 0 0 0.2 0.2 {}
N 2140 -200 2140 200 {lab=q0}
N 2140 -200 2180 -200 {lab=q0}
N 2140 200 2180 200 {lab=q0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 -230 2220 -400 {lab=vdd}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {1u, two latch inputs} 2230 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 230 2220 600 {lab=vss}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {0.5u} 2230 280 0 0 0.2 0.2 {}
N 2220 -170 2220 170 {lab=d3}
N 2220 -100 2260 -100 {lab=d3}
C {devices/lab_wire.sym} 2240 -100 0 0 {name=l25 sig_type=std_logic lab=d3}
N 2260 -100 2260 400 {lab=d3}
T {correction, d1 = q2 and (q1 or q3)} 2380 -480 0 0 0.2 0.2 {}
N 2360 -200 2360 320 {lab=q2}
N 2360 -200 2380 -200 {lab=q2}
N 2360 100 2480 100 {lab=q2}
N 2340 -260 2340 300 {lab=q1}
N 2340 -260 2580 -260 {lab=q1}
N 2340 240 2400 240 {lab=q1}
N 2560 -140 2560 340 {lab=q3}
N 2560 -140 2580 -140 {lab=q3}
N 2560 240 2580 240 {lab=q3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -230 2420 -400 {lab=vdd}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {1u, single pull-up} 2430 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -260 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2620 -290 2620 -400 {lab=vdd}
C {devices/lab_pin.sym} 2620 -260 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {2u, two in series} 2630 -310 0 0 0.2 0.2 {}
N 2620 -230 2620 -170 {lab=pa}
C {devices/lab_wire.sym} 2620 -200 3 0 {name=l28 sig_type=std_logic lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -140 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -140 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {2u, two in series} 2630 -130 0 0 0.2 0.2 {}
N 2420 -170 2420 0 {lab=d1b}
N 2620 -110 2620 0 {lab=d1b}
N 2420 0 2740 0 {lab=d1b}
C {devices/lab_wire.sym} 2680 0 0 0 {name=l30 sig_type=std_logic lab=d1b}
N 2520 0 2520 70 {lab=d1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l31 sig_type=std_logic lab=vss}
T {1u, two in series} 2530 60 0 0 0.2 0.2 {}
N 2520 130 2520 180 {lab=na}
N 2440 180 2620 180 {lab=na}
C {devices/lab_wire.sym} 2480 180 0 0 {name=l32 sig_type=std_logic lab=na}
N 2440 180 2440 210 {lab=na}
N 2620 180 2620 210 {lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 240 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2440 270 2440 600 {lab=vss}
C {devices/lab_pin.sym} 2440 240 0 1 {name=l33 sig_type=std_logic lab=vss}
T {1u, two in series} 2450 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 240 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 270 2620 600 {lab=vss}
C {devices/lab_pin.sym} 2620 240 0 1 {name=l34 sig_type=std_logic lab=vss}
T {1u, two in series} 2630 280 0 0 0.2 0.2 {}
N 2740 -200 2740 200 {lab=d1b}
N 2740 -200 2780 -200 {lab=d1b}
N 2740 200 2780 200 {lab=d1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2820 -230 2820 -400 {lab=vdd}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {1u, two latch inputs} 2830 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 230 2820 600 {lab=vss}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {0.5u} 2830 280 0 0 0.2 0.2 {}
N 2820 -170 2820 170 {lab=d1}
N 2820 0 2860 0 {lab=d1}
C {devices/lab_wire.sym} 2840 0 0 0 {name=l37 sig_type=std_logic lab=d1}
N 2860 0 2860 440 {lab=d1}
