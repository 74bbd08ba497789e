v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p100 lab=inp}
C {devices/ipin.sym} -400 -560 0 0 {name=p101 lab=inn}
C {devices/opin.sym} -400 -520 0 0 {name=p102 lab=outp}
C {devices/opin.sym} -400 -480 0 0 {name=p103 lab=outn}
C {devices/ipin.sym} -400 -440 0 0 {name=p104 lab=nbias}
C {devices/iopin.sym} -400 -400 0 0 {name=p105 lab=vcc}
C {devices/iopin.sym} -400 -360 0 0 {name=p106 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=emp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {nx 8 keeps emitter resistance low} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=emn}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R1 w=20e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 30 0 0 {name=l10 sig_type=std_logic lab=outn}
T {37.5 ohm, 300 mV at 8 mA} 510 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R2 w=20e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 720 30 0 0 {name=l12 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R3 w=10e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l13 sig_type=std_logic lab=emp}
C {devices/lab_pin.sym} 960 30 0 0 {name=l14 sig_type=std_logic lab=emn}
T {50 ohm degeneration} 990 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=29.5e-6 l=29.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=emp}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l16 sig_type=std_logic lab=emn}
T {zero near 2.4 GHz} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.5u w=4u ng=2 m=42 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {4 mA split tails} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=M2 l=0.5u w=4u ng=2 m=42 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l21 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 220 200 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 260 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=emp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {tail cascodes, the emitters follow the pads} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 260 370 0 1 {name=l29 sig_type=std_logic lab=emn}
C {devices/lab_pin.sym} 220 400 0 0 {name=l30 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 260 430 0 1 {name=l31 sig_type=std_logic lab=tailn}
C {devices/lab_pin.sym} 260 400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=R4 w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 370 0 0 {name=l33 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 430 0 0 {name=l34 sig_type=std_logic lab=vcas}
T {cascode base, vbe plus 0.4 V} 510 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 370 0 1 {name=l35 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 700 400 0 0 {name=l36 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 740 430 0 1 {name=l37 sig_type=std_logic lab=vcas_e}
C {devices/lab_pin.sym} 740 400 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=R5 w=1e-6 l=16.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 370 0 0 {name=l39 sig_type=std_logic lab=vcas_e}
C {devices/lab_pin.sym} 960 430 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l41 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l42 sig_type=std_logic lab=vss}
