v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -200 200 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 260 0 0 {name=p4 lab=clkb}
C {devices/opin.sym} 700 -100 0 0 {name=p5 lab=qp}
C {devices/opin.sym} 700 -140 0 0 {name=p6 lab=qn}
C {devices/iopin.sym} 300 360 0 1 {name=p7 lab=tail}
C {devices/iopin.sym} 700 360 0 0 {name=p8 lab=vss}
T {transparent while clk is high} -200 -280 0 0 0.3 0.3 {}
T {loads and tail are drawn with each instance, because they set its swing and current} -200 -240 0 0 0.2 0.2 {}
N 20 -140 700 -140 {lab=qn}
N 180 -100 700 -100 {lab=qp}
T {data pair} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N -200 0 -20 0 {lab=dp}
N 20 -30 20 -140 {lab=qn}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=vss}
N -200 60 120 60 {lab=dn}
N 120 60 120 0 {lab=dn}
N 120 0 140 0 {lab=dn}
N 180 -30 180 -100 {lab=qp}
N 20 30 20 100 {lab=ed}
N 180 30 180 100 {lab=ed}
N 20 100 180 100 {lab=ed}
C {devices/lab_pin.sym} 20 100 0 0 {name=l3 sig_type=std_logic lab=ed}
T {cross pair} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vss}
N 380 0 380 -100 {lab=qp}
N 420 -30 420 -140 {lab=qn}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 580 0 0 1 {name=l5 sig_type=std_logic lab=vss}
N 540 0 540 -140 {lab=qn}
N 580 -30 580 -100 {lab=qp}
N 420 30 420 100 {lab=ex}
N 580 30 580 100 {lab=ex}
N 420 100 580 100 {lab=ex}
C {devices/lab_pin.sym} 420 100 0 0 {name=l6 sig_type=std_logic lab=ex}
T {clock pair} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 80 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 100 200 0 1 {name=l7 sig_type=std_logic lab=vss}
N -200 200 60 200 {lab=clk}
N 100 100 100 170 {lab=ed}
C {sg13g2_pr/npn13G2.sym} 480 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 500 200 0 1 {name=l8 sig_type=std_logic lab=vss}
N -200 260 420 260 {lab=clkb}
N 420 260 420 200 {lab=clkb}
N 420 200 460 200 {lab=clkb}
N 500 100 500 170 {lab=ex}
N 100 230 100 300 {lab=tail}
N 500 230 500 300 {lab=tail}
N 100 300 500 300 {lab=tail}
N 300 300 300 360 {lab=tail}
