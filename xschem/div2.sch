v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 120 0 0 {name=p1 lab=clkp}
C {devices/ipin.sym} -400 140 0 0 {name=p2 lab=clkn}
C {devices/opin.sym} 800 50 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 1000 50 0 0 {name=p4 lab=outn}
C {devices/opin.sym} 1000 -120 0 0 {name=p5 lab=ocp}
C {devices/opin.sym} 1000 -100 0 0 {name=p6 lab=ocn}
C {devices/ipin.sym} -400 300 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -400 -300 0 1 {name=p8 lab=vcc}
C {devices/iopin.sym} -400 400 0 1 {name=p9 lab=vss}
N -400 -300 920 -300 {lab=vcc}
N -400 400 920 400 {lab=vss}
N -400 300 880 300 {lab=nbias}
N -400 120 280 120 {lab=clkp}
N -400 140 300 140 {lab=clkn}
T {master, transparent while clk is low} -100 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -40 -200 0 0 {name=Rm1 w=1e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {400 ohm, 280 mV at 0.7 mA} -140 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 -200 0 0 {name=Rm2 w=1e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -40 -300 -40 -230 {lab=vcc}
N 40 -300 40 -230 {lab=vcc}
N -40 -170 -40 -80 {lab=mp}
N 40 -170 40 -80 {lab=mn}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l1 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 40 -80 0 1 {name=l2 sig_type=std_logic lab=mn}
C {xschem/cml_latch_core.sym} 0 0 0 0 {name=xm}
N -120 20 -80 20 {lab=clkn}
N -120 20 -120 140 {lab=clkn}
N -100 40 -80 40 {lab=clkp}
N -100 40 -100 120 {lab=clkp}
N -20 80 -20 170 {lab=m_tail}
C {devices/lab_pin.sym} -20 170 0 1 {name=l3 sig_type=std_logic lab=m_tail}
N 20 80 20 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 200 0 0 {name=Mm1 l=0.5u w=4u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
T {0.7 mA} -140 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
N -60 200 -60 300 {lab=nbias}
N -20 230 -20 400 {lab=vss}
T {slave, transparent while clk is high} 300 -400 0 0 0.3 0.3 {}
N -40 -120 260 -120 {lab=mp}
N 260 -120 260 -40 {lab=mp}
N 260 -40 320 -40 {lab=mp}
N 40 -100 240 -100 {lab=mn}
N 240 -100 240 -20 {lab=mn}
N 240 -20 320 -20 {lab=mn}
C {sg13g2_pr/rppd.sym} 360 -200 0 0 {name=Rs1 w=1e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 -200 0 0 {name=Rs2 w=1e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 360 -300 360 -230 {lab=vcc}
N 440 -300 440 -230 {lab=vcc}
N 360 -170 360 -80 {lab=ocp}
N 440 -170 440 -80 {lab=ocn}
C {xschem/cml_latch_core.sym} 400 0 0 0 {name=xs}
N 280 20 320 20 {lab=clkp}
N 280 20 280 120 {lab=clkp}
N 300 40 320 40 {lab=clkn}
N 300 40 300 140 {lab=clkn}
N 380 80 380 170 {lab=s_tail}
C {devices/lab_pin.sym} 380 170 0 1 {name=l5 sig_type=std_logic lab=s_tail}
N 420 80 420 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=Ms1 l=0.5u w=4u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 1 {name=l6 sig_type=std_logic lab=vss}
N 340 200 340 300 {lab=nbias}
N 380 230 380 400 {lab=vss}
T {toggle feedback, inverted} -180 -190 0 0 0.2 0.2 {}
N 440 -150 -180 -150 {lab=ocn}
N -180 -150 -180 -40 {lab=ocn}
N -180 -40 -80 -40 {lab=ocn}
N 360 -160 -160 -160 {lab=ocp}
N -160 -160 -160 -20 {lab=ocp}
N -160 -20 -80 -20 {lab=ocp}
N 360 -120 1000 -120 {lab=ocp}
N 440 -100 1000 -100 {lab=ocn}
T {followers, 0.8 mA each} 660 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Qf1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l7 sig_type=std_logic lab=vss}
N 720 -300 720 -30 {lab=vcc}
N 660 -120 660 0 {lab=ocp}
N 660 0 680 0 {lab=ocp}
N 720 30 720 70 {lab=outp}
N 720 50 800 50 {lab=outp}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=Rf1 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {875 ohm keeps the tail drain under 1 V} 740 80 0 0 0.2 0.2 {}
N 720 130 720 170 {lab=outp_r}
C {devices/lab_pin.sym} 720 130 0 0 {name=l8 sig_type=std_logic lab=outp_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mf1 l=0.5u w=4u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 200 0 1 {name=l9 sig_type=std_logic lab=vss}
N 680 200 680 300 {lab=nbias}
N 720 230 720 400 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Qf2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l10 sig_type=std_logic lab=vss}
N 920 -300 920 -30 {lab=vcc}
N 860 -100 860 0 {lab=ocn}
N 860 0 880 0 {lab=ocn}
N 920 30 920 70 {lab=outn}
N 920 50 1000 50 {lab=outn}
C {sg13g2_pr/rppd.sym} 920 100 0 0 {name=Rf2 w=1e-6 l=3.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 920 130 920 170 {lab=outn_r}
C {devices/lab_pin.sym} 920 130 0 0 {name=l11 sig_type=std_logic lab=outn_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=Mf2 l=0.5u w=4u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 200 0 1 {name=l12 sig_type=std_logic lab=vss}
N 880 200 880 300 {lab=nbias}
N 920 230 920 400 {lab=vss}
