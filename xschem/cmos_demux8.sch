v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=din}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -520 0 0 {name=p2 lab=clk_word}
C {devices/opin.sym} -400 -480 0 0 {name=p3 lab=q0}
C {devices/opin.sym} -400 -440 0 0 {name=p4 lab=q1}
C {devices/opin.sym} -400 -400 0 0 {name=p5 lab=q2}
C {devices/opin.sym} -400 -360 0 0 {name=p6 lab=q3}
C {devices/opin.sym} -400 -320 0 0 {name=p7 lab=q4}
C {devices/opin.sym} -400 -280 0 0 {name=p8 lab=q5}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=q6}
C {devices/opin.sym} -400 -200 0 0 {name=p10 lab=q7}
C {devices/iopin.sym} -400 -160 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p12 lab=vss}
T {serial to parallel, 1:8. din is taken on every clk rise, and the word on the clk_word rise} -400 -680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -40 -200 2350 -200 {lab=vdd}
C {devices/lab_pin.sym} -40 200 0 0 {name=l2 sig_type=std_logic lab=vss}
N -40 200 2350 200 {lab=vss}
T {clock buffers, small inputs for the shared clk} -20 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=clk}
N -40 0 40 0 {lab=clk}
N 40 -80 40 80 {lab=clk}
N 40 -80 80 -80 {lab=clk}
N 40 80 80 80 {lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -200 120 -110 {lab=vdd}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 120 -50 120 50 {lab=ck_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 80 0 1 {name=l5 sig_type=std_logic lab=vss}
N 120 110 120 200 {lab=vss}
N 120 0 240 0 {lab=ck_n}
C {devices/lab_wire.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ck_n}
N 240 -80 240 80 {lab=ck_n}
N 240 -80 280 -80 {lab=ck_n}
N 240 80 280 80 {lab=ck_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -200 320 -110 {lab=vdd}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 320 -50 320 50 {lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 80 0 1 {name=l8 sig_type=std_logic lab=vss}
N 320 110 320 200 {lab=vss}
N 320 0 400 0 {lab=ck}
C {devices/lab_pin.sym} 400 0 0 1 {name=l9 sig_type=std_logic lab=ck}
T {shift register. stage 3 nmos at 0.4u narrows the spread of its rise and fall} 540 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -10 0 0 {name=l10 sig_type=std_logic lab=din}
N 500 -10 540 -10 {lab=din}
C {devices/lab_pin.sym} 540 10 0 0 {name=l11 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_shift.sym} 600 0 0 0 {name=xs1}
N 600 -70 600 -200 {lab=vdd}
N 600 70 600 200 {lab=vss}
C {devices/lab_pin.sym} 660 -10 0 1 {name=l12 sig_type=std_logic lab=s1_n}
N 660 10 725 10 {lab=s1}
C {devices/lab_wire.sym} 690 10 0 0 {name=l13 sig_type=std_logic lab=s1}
N 725 10 725 -10 {lab=s1}
N 725 -10 790 -10 {lab=s1}
C {devices/lab_pin.sym} 790 10 0 0 {name=l14 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_shift.sym} 850 0 0 0 {name=xs2}
N 850 -70 850 -200 {lab=vdd}
N 850 70 850 200 {lab=vss}
C {devices/lab_pin.sym} 910 -10 0 1 {name=l15 sig_type=std_logic lab=s2_n}
N 910 10 975 10 {lab=s2}
C {devices/lab_wire.sym} 940 10 0 0 {name=l16 sig_type=std_logic lab=s2}
N 975 10 975 -10 {lab=s2}
N 975 -10 1040 -10 {lab=s2}
C {devices/lab_pin.sym} 1040 10 0 0 {name=l17 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_shift.sym} 1100 0 0 0 {name=xs3}
N 1100 -70 1100 -200 {lab=vdd}
N 1100 70 1100 200 {lab=vss}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l18 sig_type=std_logic lab=s3_n}
N 1160 10 1225 10 {lab=s3}
C {devices/lab_wire.sym} 1190 10 0 0 {name=l19 sig_type=std_logic lab=s3}
N 1225 10 1225 -10 {lab=s3}
N 1225 -10 1290 -10 {lab=s3}
C {devices/lab_pin.sym} 1290 10 0 0 {name=l20 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_shift.sym} 1350 0 0 0 {name=xs4}
N 1350 -70 1350 -200 {lab=vdd}
N 1350 70 1350 200 {lab=vss}
C {devices/lab_pin.sym} 1410 -10 0 1 {name=l21 sig_type=std_logic lab=s4_n}
N 1410 10 1475 10 {lab=s4}
C {devices/lab_wire.sym} 1440 10 0 0 {name=l22 sig_type=std_logic lab=s4}
N 1475 10 1475 -10 {lab=s4}
N 1475 -10 1540 -10 {lab=s4}
C {devices/lab_pin.sym} 1540 10 0 0 {name=l23 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_shift.sym} 1600 0 0 0 {name=xs5}
N 1600 -70 1600 -200 {lab=vdd}
N 1600 70 1600 200 {lab=vss}
C {devices/lab_pin.sym} 1660 -10 0 1 {name=l24 sig_type=std_logic lab=s5_n}
N 1660 10 1725 10 {lab=s5}
C {devices/lab_wire.sym} 1690 10 0 0 {name=l25 sig_type=std_logic lab=s5}
N 1725 10 1725 -10 {lab=s5}
N 1725 -10 1790 -10 {lab=s5}
C {devices/lab_pin.sym} 1790 10 0 0 {name=l26 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_shift.sym} 1850 0 0 0 {name=xs6}
N 1850 -70 1850 -200 {lab=vdd}
N 1850 70 1850 200 {lab=vss}
C {devices/lab_pin.sym} 1910 -10 0 1 {name=l27 sig_type=std_logic lab=s6_n}
N 1910 10 1975 10 {lab=s6}
C {devices/lab_wire.sym} 1940 10 0 0 {name=l28 sig_type=std_logic lab=s6}
N 1975 10 1975 -10 {lab=s6}
N 1975 -10 2040 -10 {lab=s6}
C {devices/lab_pin.sym} 2040 10 0 0 {name=l29 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_shift.sym} 2100 0 0 0 {name=xs7}
N 2100 -70 2100 -200 {lab=vdd}
N 2100 70 2100 200 {lab=vss}
C {devices/lab_pin.sym} 2160 -10 0 1 {name=l30 sig_type=std_logic lab=s7_n}
N 2160 10 2225 10 {lab=s7}
C {devices/lab_wire.sym} 2190 10 0 0 {name=l31 sig_type=std_logic lab=s7}
N 2225 10 2225 -10 {lab=s7}
N 2225 -10 2290 -10 {lab=s7}
C {devices/lab_pin.sym} 2290 10 0 0 {name=l32 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_shift.sym} 2350 0 0 0 {name=xs8}
N 2350 -70 2350 -200 {lab=vdd}
N 2350 70 2350 200 {lab=vss}
C {devices/lab_pin.sym} 2410 -10 0 1 {name=l33 sig_type=std_logic lab=s8_n}
N 2410 10 2470 10 {lab=s8}
C {devices/lab_pin.sym} 2470 10 0 1 {name=l34 sig_type=std_logic lab=s8}
C {devices/lab_pin.sym} -40 400 0 0 {name=l35 sig_type=std_logic lab=vdd}
N -40 400 2600 400 {lab=vdd}
C {devices/lab_pin.sym} -40 800 0 0 {name=l36 sig_type=std_logic lab=vss}
N -40 800 2600 800 {lab=vss}
C {devices/lab_pin.sym} -40 600 0 0 {name=l37 sig_type=std_logic lab=clk_word}
N -40 600 40 600 {lab=clk_word}
N 40 520 40 680 {lab=clk_word}
N 40 520 80 520 {lab=clk_word}
N 40 680 80 680 {lab=clk_word}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 520 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 400 120 490 {lab=vdd}
C {devices/lab_pin.sym} 120 520 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 120 550 120 650 {lab=cw_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 680 0 1 {name=l39 sig_type=std_logic lab=vss}
N 120 710 120 800 {lab=vss}
N 120 600 240 600 {lab=cw_n}
C {devices/lab_wire.sym} 180 600 0 0 {name=l40 sig_type=std_logic lab=cw_n}
N 240 520 240 680 {lab=cw_n}
N 240 520 280 520 {lab=cw_n}
N 240 680 280 680 {lab=cw_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=M7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 400 320 490 {lab=vdd}
C {devices/lab_pin.sym} 320 520 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 320 550 320 650 {lab=cw}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 680 0 1 {name=l42 sig_type=std_logic lab=vss}
N 320 710 320 800 {lab=vss}
N 320 600 400 600 {lab=cw}
C {devices/lab_pin.sym} 400 600 0 1 {name=l43 sig_type=std_logic lab=cw}
T {word register, q0 earliest} 740 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 590 0 0 {name=l44 sig_type=std_logic lab=s1}
N 760 590 790 590 {lab=s1}
C {devices/lab_pin.sym} 760 610 0 0 {name=l45 sig_type=std_logic lab=cw}
N 760 610 790 610 {lab=cw}
C {xschem/cmos_tspc_word.sym} 850 600 0 0 {name=xq7}
N 850 530 850 400 {lab=vdd}
N 850 670 850 800 {lab=vss}
C {devices/lab_pin.sym} 910 590 0 1 {name=l46 sig_type=std_logic lab=q7_n}
N 910 610 940 610 {lab=q7}
C {devices/lab_pin.sym} 940 610 0 1 {name=l47 sig_type=std_logic lab=q7}
C {devices/lab_pin.sym} 1010 590 0 0 {name=l48 sig_type=std_logic lab=s2}
N 1010 590 1040 590 {lab=s2}
C {devices/lab_pin.sym} 1010 610 0 0 {name=l49 sig_type=std_logic lab=cw}
N 1010 610 1040 610 {lab=cw}
C {xschem/cmos_tspc_word.sym} 1100 600 0 0 {name=xq6}
N 1100 530 1100 400 {lab=vdd}
N 1100 670 1100 800 {lab=vss}
C {devices/lab_pin.sym} 1160 590 0 1 {name=l50 sig_type=std_logic lab=q6_n}
N 1160 610 1190 610 {lab=q6}
C {devices/lab_pin.sym} 1190 610 0 1 {name=l51 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 1260 590 0 0 {name=l52 sig_type=std_logic lab=s3}
N 1260 590 1290 590 {lab=s3}
C {devices/lab_pin.sym} 1260 610 0 0 {name=l53 sig_type=std_logic lab=cw}
N 1260 610 1290 610 {lab=cw}
C {xschem/cmos_tspc_word.sym} 1350 600 0 0 {name=xq5}
N 1350 530 1350 400 {lab=vdd}
N 1350 670 1350 800 {lab=vss}
C {devices/lab_pin.sym} 1410 590 0 1 {name=l54 sig_type=std_logic lab=q5_n}
N 1410 610 1440 610 {lab=q5}
C {devices/lab_pin.sym} 1440 610 0 1 {name=l55 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 1510 590 0 0 {name=l56 sig_type=std_logic lab=s4}
N 1510 590 1540 590 {lab=s4}
C {devices/lab_pin.sym} 1510 610 0 0 {name=l57 sig_type=std_logic lab=cw}
N 1510 610 1540 610 {lab=cw}
C {xschem/cmos_tspc_word.sym} 1600 600 0 0 {name=xq4}
N 1600 530 1600 400 {lab=vdd}
N 1600 670 1600 800 {lab=vss}
C {devices/lab_pin.sym} 1660 590 0 1 {name=l58 sig_type=std_logic lab=q4_n}
N 1660 610 1690 610 {lab=q4}
C {devices/lab_pin.sym} 1690 610 0 1 {name=l59 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 1760 590 0 0 {name=l60 sig_type=std_logic lab=s5}
N 1760 590 1790 590 {lab=s5}
C {devices/lab_pin.sym} 1760 610 0 0 {name=l61 sig_type=std_logic lab=cw}
N 1760 610 1790 610 {lab=cw}
C {xschem/cmos_tspc_word.sym} 1850 600 0 0 {name=xq3}
N 1850 530 1850 400 {lab=vdd}
N 1850 670 1850 800 {lab=vss}
C {devices/lab_pin.sym} 1910 590 0 1 {name=l62 sig_type=std_logic lab=q3_n}
N 1910 610 1940 610 {lab=q3}
C {devices/lab_pin.sym} 1940 610 0 1 {name=l63 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2010 590 0 0 {name=l64 sig_type=std_logic lab=s6}
N 2010 590 2040 590 {lab=s6}
C {devices/lab_pin.sym} 2010 610 0 0 {name=l65 sig_type=std_logic lab=cw}
N 2010 610 2040 610 {lab=cw}
C {xschem/cmos_tspc_word.sym} 2100 600 0 0 {name=xq2}
N 2100 530 2100 400 {lab=vdd}
N 2100 670 2100 800 {lab=vss}
C {devices/lab_pin.sym} 2160 590 0 1 {name=l66 sig_type=std_logic lab=q2_n}
N 2160 610 2190 610 {lab=q2}
C {devices/lab_pin.sym} 2190 610 0 1 {name=l67 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2260 590 0 0 {name=l68 sig_type=std_logic lab=s7}
N 2260 590 2290 590 {lab=s7}
C {devices/lab_pin.sym} 2260 610 0 0 {name=l69 sig_type=std_logic lab=cw}
N 2260 610 2290 610 {lab=cw}
C {xschem/cmos_tspc_word.sym} 2350 600 0 0 {name=xq1}
N 2350 530 2350 400 {lab=vdd}
N 2350 670 2350 800 {lab=vss}
C {devices/lab_pin.sym} 2410 590 0 1 {name=l70 sig_type=std_logic lab=q1_n}
N 2410 610 2440 610 {lab=q1}
C {devices/lab_pin.sym} 2440 610 0 1 {name=l71 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2510 590 0 0 {name=l72 sig_type=std_logic lab=s8}
N 2510 590 2540 590 {lab=s8}
C {devices/lab_pin.sym} 2510 610 0 0 {name=l73 sig_type=std_logic lab=cw}
N 2510 610 2540 610 {lab=cw}
C {xschem/cmos_tspc_word.sym} 2600 600 0 0 {name=xq0}
N 2600 530 2600 400 {lab=vdd}
N 2600 670 2600 800 {lab=vss}
C {devices/lab_pin.sym} 2660 590 0 1 {name=l74 sig_type=std_logic lab=q0_n}
N 2660 610 2690 610 {lab=q0}
C {devices/lab_pin.sym} 2690 610 0 1 {name=l75 sig_type=std_logic lab=q0}
