v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=qb}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {tspc flop, takes d on the rising ck edge} -400 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -40 -400 820 -400 {lab=vdd}
C {devices/lab_pin.sym} -40 400 0 0 {name=l2 sig_type=std_logic lab=vss}
N -40 400 820 400 {lab=vss}
T {stage 1, open while ck is low} 60 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=d}
N -40 0 40 0 {lab=d}
N 40 -240 40 120 {lab=d}
N 40 -240 80 -240 {lab=d}
N 40 120 80 120 {lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -240 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -400 120 -270 {lab=vdd}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 120 -210 120 -150 {lab=a}
C {devices/lab_wire.sym} 120 -180 3 0 {name=l5 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l6 sig_type=std_logic lab=ck}
N 60 -120 80 -120 {lab=ck}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 120 -90 120 90 {lab=x}
C {devices/lab_wire.sym} 120 -40 3 0 {name=l8 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 1 {name=l9 sig_type=std_logic lab=vss}
N 120 150 120 400 {lab=vss}
T {stage 2, precharged while ck is low} 260 -360 0 0 0.2 0.2 {}
N 120 0 240 0 {lab=x}
N 240 0 240 120 {lab=x}
N 240 120 280 120 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -400 320 -150 {lab=vdd}
C {devices/lab_pin.sym} 260 -120 0 0 {name=l10 sig_type=std_logic lab=ck}
N 260 -120 280 -120 {lab=ck}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 320 -90 320 90 {lab=y}
C {devices/lab_wire.sym} 320 -60 3 0 {name=l12 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l13 sig_type=std_logic lab=vss}
N 320 150 320 210 {lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 240 0 0 {name=l14 sig_type=std_logic lab=ck}
N 260 240 280 240 {lab=ck}
C {devices/lab_pin.sym} 320 240 0 1 {name=l15 sig_type=std_logic lab=vss}
N 320 270 320 400 {lab=vss}
N 320 180 480 180 {lab=b}
C {devices/lab_wire.sym} 400 180 0 0 {name=l16 sig_type=std_logic lab=b}
N 480 180 480 210 {lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 240 0 0 {name=M7 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 240 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 240 0 1 {name=l18 sig_type=std_logic lab=vss}
N 480 270 480 400 {lab=vss}
T {leaker. with ck stopped low, b leaked below ground
and put 1.35 V across M5 at ff, so a few uA hold it at vss} 380 290 0 0 0.2 0.2 {}
T {stage 3, evaluates while ck is high} 560 -360 0 0 0.2 0.2 {}
N 320 -30 540 -30 {lab=y}
N 540 -120 540 240 {lab=y}
N 540 -120 580 -120 {lab=y}
N 540 240 580 240 {lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -400 620 -150 {lab=vdd}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 620 -90 620 90 {lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 120 0 0 {name=l20 sig_type=std_logic lab=ck}
N 560 120 580 120 {lab=ck}
C {devices/lab_pin.sym} 620 120 0 1 {name=l21 sig_type=std_logic lab=vss}
N 620 150 620 210 {lab=c}
C {devices/lab_wire.sym} 620 180 3 0 {name=l22 sig_type=std_logic lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.8u puts the clk_word edge mid-bit in cmos_demux8} 640 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 240 0 1 {name=l23 sig_type=std_logic lab=vss}
N 620 270 620 400 {lab=vss}
T {output inverter} 740 -360 0 0 0.2 0.2 {}
N 620 0 740 0 {lab=qb}
C {devices/lab_wire.sym} 680 0 0 0 {name=l24 sig_type=std_logic lab=qb}
N 740 -120 740 120 {lab=qb}
N 740 -120 780 -120 {lab=qb}
N 740 120 780 120 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -400 820 -150 {lab=vdd}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 820 -90 820 90 {lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 1 {name=l26 sig_type=std_logic lab=vss}
N 820 150 820 400 {lab=vss}
N 820 0 900 0 {lab=q}
C {devices/lab_pin.sym} 900 0 0 1 {name=l27 sig_type=std_logic lab=q}
