v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -40 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 -20 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -440 120 0 0 {name=p3 lab=clkp}
C {devices/ipin.sym} -420 140 0 0 {name=p4 lab=clkn}
C {devices/opin.sym} 1200 -120 0 0 {name=p5 lab=q0p}
C {devices/opin.sym} 1200 -100 0 0 {name=p6 lab=q0n}
C {devices/opin.sym} 1200 780 0 0 {name=p7 lab=q1p}
C {devices/opin.sym} 1200 800 0 0 {name=p8 lab=q1n}
C {devices/ipin.sym} -460 300 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} -500 -300 0 1 {name=p10 lab=vcc}
C {devices/iopin.sym} -480 1300 0 1 {name=p11 lab=vss}
T {every latch 0.5 mA with 560 ohm loads for 280 mV} -500 -460 0 0 0.3 0.3 {}
N -500 -300 -500 600 {lab=vcc}
N -480 400 -480 1300 {lab=vss}
N -460 300 -460 1200 {lab=nbias}
N -440 120 -440 1020 {lab=clkp}
N -420 140 -420 1040 {lab=clkn}
N -400 -40 -80 -40 {lab=dp}
N -400 -20 -80 -20 {lab=dn}
N -300 -40 -300 860 {lab=dp}
N -300 860 -80 860 {lab=dp}
N -280 -20 -280 880 {lab=dn}
N -280 880 -80 880 {lab=dn}
T {q0, master-slave, taken on clkp rising} -100 -400 0 0 0.3 0.3 {}
N -500 -300 440 -300 {lab=vcc}
N -480 400 420 400 {lab=vss}
N -460 300 340 300 {lab=nbias}
N -440 120 280 120 {lab=clkp}
N -420 140 300 140 {lab=clkn}
C {sg13g2_pr/rppd.sym} -40 -200 0 0 {name=Ra1 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {560 ohm} -120 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 -200 0 0 {name=Ra2 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -40 -300 -40 -230 {lab=vcc}
N 40 -300 40 -230 {lab=vcc}
N -40 -170 -40 -80 {lab=ap}
N 40 -170 40 -80 {lab=an}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l1 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 40 -80 0 1 {name=l2 sig_type=std_logic lab=an}
C {xschem/cml_latch_core.sym} 0 0 0 0 {name=xa}
N -120 20 -80 20 {lab=clkn}
N -120 20 -120 140 {lab=clkn}
N -100 40 -80 40 {lab=clkp}
N -100 40 -100 120 {lab=clkp}
N -20 80 -20 170 {lab=a_tail}
C {devices/lab_pin.sym} -20 170 0 1 {name=l3 sig_type=std_logic lab=a_tail}
N 20 80 20 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 200 0 0 {name=Ma1 l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
T {0.5 mA} -140 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
N -60 200 -60 300 {lab=nbias}
N -20 230 -20 400 {lab=vss}
N -40 -120 260 -120 {lab=ap}
N 260 -120 260 -40 {lab=ap}
N 260 -40 320 -40 {lab=ap}
N 40 -100 240 -100 {lab=an}
N 240 -100 240 -20 {lab=an}
N 240 -20 320 -20 {lab=an}
C {sg13g2_pr/rppd.sym} 360 -200 0 0 {name=Rb1 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 -200 0 0 {name=Rb2 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 -300 360 -230 {lab=vcc}
N 440 -300 440 -230 {lab=vcc}
N 360 -170 360 -80 {lab=q0p}
N 440 -170 440 -80 {lab=q0n}
C {xschem/cml_latch_core.sym} 400 0 0 0 {name=xb}
N 280 20 320 20 {lab=clkp}
N 280 20 280 120 {lab=clkp}
N 300 40 320 40 {lab=clkn}
N 300 40 300 140 {lab=clkn}
N 380 80 380 170 {lab=b_tail}
C {devices/lab_pin.sym} 380 170 0 1 {name=l5 sig_type=std_logic lab=b_tail}
N 420 80 420 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=Mb1 l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 1 {name=l6 sig_type=std_logic lab=vss}
N 340 200 340 300 {lab=nbias}
N 380 230 380 400 {lab=vss}
N 360 -120 1200 -120 {lab=q0p}
N 440 -100 1200 -100 {lab=q0n}
T {q1, taken on clkp falling and delayed to the rising edge} -100 500 0 0 0.3 0.3 {}
N -500 600 840 600 {lab=vcc}
N -480 1300 820 1300 {lab=vss}
N -460 1200 740 1200 {lab=nbias}
N -440 1020 680 1020 {lab=clkp}
N -420 1040 700 1040 {lab=clkn}
C {sg13g2_pr/rppd.sym} -40 700 0 0 {name=Rc1 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 40 700 0 0 {name=Rc2 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -40 600 -40 670 {lab=vcc}
N 40 600 40 670 {lab=vcc}
N -40 730 -40 820 {lab=cp}
N 40 730 40 820 {lab=cn}
C {devices/lab_pin.sym} -40 820 0 0 {name=l7 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 40 820 0 1 {name=l8 sig_type=std_logic lab=cn}
C {xschem/cml_latch_core.sym} 0 900 0 0 {name=xc}
N -120 920 -80 920 {lab=clkp}
N -120 920 -120 1020 {lab=clkp}
N -100 940 -80 940 {lab=clkn}
N -100 940 -100 1040 {lab=clkn}
N -20 980 -20 1070 {lab=c_tail}
C {devices/lab_pin.sym} -20 1070 0 1 {name=l9 sig_type=std_logic lab=c_tail}
N 20 980 20 1300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 1100 0 0 {name=Mc1 l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l10 sig_type=std_logic lab=vss}
N -60 1100 -60 1200 {lab=nbias}
N -20 1130 -20 1300 {lab=vss}
N -40 780 260 780 {lab=cp}
N 260 780 260 860 {lab=cp}
N 260 860 320 860 {lab=cp}
N 40 800 240 800 {lab=cn}
N 240 800 240 880 {lab=cn}
N 240 880 320 880 {lab=cn}
C {sg13g2_pr/rppd.sym} 360 700 0 0 {name=Rd1 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 700 0 0 {name=Rd2 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 600 360 670 {lab=vcc}
N 440 600 440 670 {lab=vcc}
N 360 730 360 820 {lab=dp2}
N 440 730 440 820 {lab=dn2}
C {devices/lab_pin.sym} 360 820 0 0 {name=l11 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 440 820 0 1 {name=l12 sig_type=std_logic lab=dn2}
C {xschem/cml_latch_core.sym} 400 900 0 0 {name=xd}
N 280 920 320 920 {lab=clkn}
N 280 920 280 1040 {lab=clkn}
N 300 940 320 940 {lab=clkp}
N 300 940 300 1020 {lab=clkp}
N 380 980 380 1070 {lab=d_tail}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l13 sig_type=std_logic lab=d_tail}
N 420 980 420 1300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=Md1 l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l14 sig_type=std_logic lab=vss}
N 340 1100 340 1200 {lab=nbias}
N 380 1130 380 1300 {lab=vss}
N 360 780 660 780 {lab=dp2}
N 660 780 660 860 {lab=dp2}
N 660 860 720 860 {lab=dp2}
N 440 800 640 800 {lab=dn2}
N 640 800 640 880 {lab=dn2}
N 640 880 720 880 {lab=dn2}
C {sg13g2_pr/rppd.sym} 760 700 0 0 {name=Re1 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 700 0 0 {name=Re2 w=1e-6 l=1.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 760 600 760 670 {lab=vcc}
N 840 600 840 670 {lab=vcc}
N 760 730 760 820 {lab=q1p}
N 840 730 840 820 {lab=q1n}
C {xschem/cml_latch_core.sym} 800 900 0 0 {name=xe}
N 680 920 720 920 {lab=clkp}
N 680 920 680 1020 {lab=clkp}
N 700 940 720 940 {lab=clkn}
N 700 940 700 1040 {lab=clkn}
N 780 980 780 1070 {lab=e_tail}
C {devices/lab_pin.sym} 780 1070 0 1 {name=l15 sig_type=std_logic lab=e_tail}
N 820 980 820 1300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1100 0 0 {name=Me1 l=0.5u w=4u ng=2 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1100 0 1 {name=l16 sig_type=std_logic lab=vss}
N 740 1100 740 1200 {lab=nbias}
N 780 1130 780 1300 {lab=vss}
N 760 780 1200 780 {lab=q1p}
N 840 800 1200 800 {lab=q1n}
