v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -40 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 0 0 0 {name=p2 lab=b}
C {devices/opin.sym} -300 40 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -200 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=vss}
N -300 -200 1620 -200 {lab=vdd}
N -300 200 1620 200 {lab=vss}
N 20 -200 20 -110 {lab=vdd}
N 20 -80 60 -80 {lab=vdd}
N 60 -80 60 -200 {lab=vdd}
N 20 -50 20 50 {lab=n1}
N 20 0 80 0 {lab=n1}
N 20 110 20 200 {lab=vss}
N 20 80 60 80 {lab=vss}
N 60 80 60 200 {lab=vss}
N -20 -80 -20 80 {lab=a}
N -60 0 -20 0 {lab=a}
N 320 -200 320 -110 {lab=vdd}
N 320 -80 360 -80 {lab=vdd}
N 360 -80 360 -200 {lab=vdd}
N 320 -50 320 50 {lab=p1}
N 320 0 380 0 {lab=p1}
N 320 110 320 200 {lab=vss}
N 320 80 360 80 {lab=vss}
N 360 80 360 200 {lab=vss}
N 280 -80 280 80 {lab=b}
N 240 0 280 0 {lab=b}
N 620 -200 620 -110 {lab=vdd}
N 620 -80 660 -80 {lab=vdd}
N 660 -80 660 -200 {lab=vdd}
N 620 -50 620 50 {lab=p1}
N 620 0 680 0 {lab=p1}
N 620 110 620 200 {lab=vss}
N 620 80 660 80 {lab=vss}
N 660 80 660 200 {lab=vss}
N 580 -80 580 80 {lab=n1}
N 540 0 580 0 {lab=n1}
N 920 -200 920 -110 {lab=vdd}
N 920 -80 960 -80 {lab=vdd}
N 960 -80 960 -200 {lab=vdd}
N 920 -50 920 50 {lab=n1}
N 920 0 980 0 {lab=n1}
N 920 110 920 200 {lab=vss}
N 920 80 960 80 {lab=vss}
N 960 80 960 200 {lab=vss}
N 880 -80 880 80 {lab=p1}
N 840 0 880 0 {lab=p1}
N 1220 -200 1220 -110 {lab=vdd}
N 1220 -80 1260 -80 {lab=vdd}
N 1260 -80 1260 -200 {lab=vdd}
N 1220 -50 1220 50 {lab=out}
N 1220 0 1280 0 {lab=out}
N 1220 110 1220 200 {lab=vss}
N 1220 80 1260 80 {lab=vss}
N 1260 80 1260 200 {lab=vss}
N 1180 -80 1180 80 {lab=n1}
N 1140 0 1180 0 {lab=n1}
N 1520 -200 1520 -110 {lab=vdd}
N 1520 -80 1560 -80 {lab=vdd}
N 1560 -80 1560 -200 {lab=vdd}
N 1520 -50 1520 50 {lab=spare}
N 1520 0 1580 0 {lab=spare}
N 1520 110 1520 200 {lab=vss}
N 1520 80 1560 80 {lab=vss}
N 1560 80 1560 200 {lab=vss}
N 1480 -80 1480 80 {lab=p1}
N 1440 0 1480 0 {lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 0 0 0 {name=lM1i sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 80 0 0 1 {name=lM1o sig_type=std_logic lab=n1}
T {input inverter, 2x the cross pair} 70 -160 0 0 0.2 0.2 {}
T {so the converter edge leads} 70 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 0 0 0 {name=lM3i sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 380 0 0 1 {name=lM3o sig_type=std_logic lab=p1}
T {same as M1 for the other phase} 370 -160 0 0 0.2 0.2 {}
T {same as M2} 370 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 0 0 0 {name=lM5i sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 680 0 0 1 {name=lM5o sig_type=std_logic lab=p1}
T {cross pair at half strength} 670 -160 0 0 0.2 0.2 {}
T {pulls p1 and n1 to one crossing} 670 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 0 0 0 {name=lM7i sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 980 0 0 1 {name=lM7o sig_type=std_logic lab=n1}
T {other half of the cross pair} 970 -160 0 0 0.2 0.2 {}
T {same as M6} 970 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -80 0 0 {name=M9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 80 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 0 0 0 {name=lM9i sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1280 0 0 1 {name=lM9o sig_type=std_logic lab=out}
T {drives nine clock inputs} 1270 -160 0 0 0.2 0.2 {}
T {15 um of gate, fanout under 2} 1270 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -80 0 0 {name=M11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 80 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 0 0 0 {name=lM11i sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1580 0 0 1 {name=lM11o sig_type=std_logic lab=spare}
T {same gate load on p1 as M9 on n1} 1570 -160 0 0 0.2 0.2 {}
T {so both phases switch alike} 1570 130 0 0 0.2 0.2 {}
