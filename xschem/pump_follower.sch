v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -100 0 0 {name=p1 lab=in}
C {devices/opin.sym} 300 -40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -100 -200 0 1 {name=p3 lab=vcc}
C {devices/iopin.sym} -100 100 0 1 {name=p4 lab=vss}
N -100 -200 100 -200 {lab=vcc}
N -100 100 100 100 {lab=vss}
N -100 -100 60 -100 {lab=in}
C {sg13g2_pr/npn13G2.sym} 80 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l1 sig_type=std_logic lab=vss}
N 100 -200 100 -130 {lab=vcc}
N 100 -70 100 -60 {lab=e}
C {devices/lab_pin.sym} 100 -65 0 1 {name=l2 sig_type=std_logic lab=e}
C {sg13g2_pr/rppd.sym} 100 -30 0 0 {name=R1 w=1e-6 l=2.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {150 mV lower, so an idle switch emitter stays under 1.32 V} 120 -70 0 0 0.2 0.2 {}
N 100 0 100 20 {lab=out}
N 100 0 300 0 {lab=out}
N 300 0 300 -40 {lab=out}
C {sg13g2_pr/rppd.sym} 100 50 0 0 {name=R2 w=1e-6 l=28.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {7.5k, 0.2 mA} 120 40 0 0 0.2 0.2 {}
N 100 80 100 100 {lab=vss}
