v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=in}
C {devices/opin.sym} 300 -40 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -100 140 0 0 {name=p3 lab=nbias}
C {devices/iopin.sym} -100 -200 0 1 {name=p4 lab=vcc}
C {devices/iopin.sym} -100 220 0 1 {name=p5 lab=vss}
N -100 -200 100 -200 {lab=vcc}
N -100 220 100 220 {lab=vss}
N -100 -100 60 -100 {lab=in}
C {sg13g2_pr/npn13G2.sym} 80 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l1 sig_type=std_logic lab=vss}
N 100 -200 100 -130 {lab=vcc}
N 100 -70 100 -40 {lab=out}
N 100 -40 100 -30 {lab=out}
N 100 -40 300 -40 {lab=out}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1 w=1.0e-6 l=9.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.5 V drop at 0.2 mA} 120 -20 0 0 0.2 0.2 {}
N 100 30 100 110 {lab=r}
C {devices/lab_pin.sym} 100 70 0 1 {name=l2 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 140 0 0 {name=M1 l=0.5u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
T {0.2 mA} 120 160 0 0 0.2 0.2 {}
N -100 140 60 140 {lab=nbias}
C {devices/lab_pin.sym} 100 140 0 1 {name=l3 sig_type=std_logic lab=vss}
N 100 170 100 220 {lab=vss}
