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
T {steps on both clock edges: 0000 0001 0011 0111 1111 1110 1100 1000 (q0 first)} -400 -520 0 0 0.2 0.2 {}
T {q1 takes q2 and (q1 or q3), so every stray state is back on the cycle within five steps} -400 -490 0 0 0.2 0.2 {}
T {reset, clock and its complement} -20 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1u, sixteen gate inputs, slow is fine} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.5u} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 260 30 0 1 {name=l11 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 260 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {6u, drives ck and ckb} 280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l13 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 220 200 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 260 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {3u} 280 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l18 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 500 30 0 1 {name=l19 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 500 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {4u, twelve gates at 5 GHz steps} 520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l21 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 460 200 0 0 {name=l22 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 500 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {2u} 520 250 0 0 0.2 0.2 {}
T {feedback, q3 takes not q0} 700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 0 0 0 {name=l26 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 740 30 0 1 {name=l27 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 740 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1u, two latch inputs} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l29 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 700 200 0 0 {name=l30 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 740 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {0.5u} 760 250 0 0 0.2 0.2 {}
T {correction, d1 = q2 and (q1 or q3)} 940 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l34 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 980 30 0 1 {name=l35 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 980 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1u, single pull-up} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l39 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {2u, two in series} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l41 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l42 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l43 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {2u, two in series} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 1 {name=l45 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 940 300 0 0 {name=l46 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 980 330 0 1 {name=l47 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 980 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {1u, two in series} 1000 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 500 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 470 0 1 {name=l49 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 940 500 0 0 {name=l50 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 980 530 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {1u, two in series} 1000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l53 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1u, two in series} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l58 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l59 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {1u, two latch inputs} 1480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l61 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l62 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {0.5u} 1480 250 0 0 0.2 0.2 {}
T {shift register q3 to q0} -20 700 0 0 0.2 0.2 {}
C {xschem/cmos_detff.sym} 0 900 0 0 {name=x3}
C {devices/lab_pin.sym} -60 870 0 0 {name=l65 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -60 890 0 0 {name=l66 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} -60 910 0 0 {name=l67 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -60 930 0 0 {name=l68 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 60 900 0 1 {name=l69 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 0 830 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 970 0 1 {name=l71 sig_type=std_logic lab=vss}
C {xschem/cmos_detff.sym} 300 900 0 0 {name=x2}
C {devices/lab_pin.sym} 240 870 0 0 {name=l72 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 240 890 0 0 {name=l73 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 240 910 0 0 {name=l74 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 240 930 0 0 {name=l75 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 360 900 0 1 {name=l76 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 300 830 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 970 0 1 {name=l78 sig_type=std_logic lab=vss}
C {xschem/cmos_detff.sym} 600 900 0 0 {name=x1}
C {devices/lab_pin.sym} 540 870 0 0 {name=l79 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 540 890 0 0 {name=l80 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 910 0 0 {name=l81 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 540 930 0 0 {name=l82 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 660 900 0 1 {name=l83 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 600 830 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 970 0 1 {name=l85 sig_type=std_logic lab=vss}
C {xschem/cmos_detff.sym} 900 900 0 0 {name=x0}
C {devices/lab_pin.sym} 840 870 0 0 {name=l86 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 840 890 0 0 {name=l87 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 840 910 0 0 {name=l88 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 840 930 0 0 {name=l89 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 960 900 0 1 {name=l90 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 900 830 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 970 0 1 {name=l92 sig_type=std_logic lab=vss}
T {ckb passes a through a gate that is always on, so it lags clk by what ck does and the two latches of a flop are never open together} 220 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 560 0 0 {name=M17 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 530 0 1 {name=l93 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 460 560 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 590 0 1 {name=l95 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 500 560 0 1 {name=l96 sig_type=std_logic lab=vss}
T {3u, matched to M5 and M6 by measurement} 520 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 560 0 0 {name=M18 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 530 0 1 {name=l97 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 220 560 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 590 0 1 {name=l99 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 260 560 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {3u} 280 610 0 0 0.2 0.2 {}
