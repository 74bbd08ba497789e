v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 560 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -120 -200 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -120 200 0 0 {name=p4 lab=vss}
N -120 -200 540 -200 {lab=vdd}
N -120 200 540 200 {lab=vss}
N -120 0 -20 0 {lab=in}
N -20 -80 -20 80 {lab=in}
N 20 -200 20 -110 {lab=vdd}
N 20 -80 60 -80 {lab=vdd}
N 60 -80 60 -200 {lab=vdd}
N 20 -50 20 50 {lab=mid}
N 20 110 20 200 {lab=vss}
N 20 80 60 80 {lab=vss}
N 60 80 60 200 {lab=vss}
N 20 0 100 0 {lab=mid}
N 100 0 180 0 {lab=mid}
N 180 -80 180 80 {lab=mid}
N 220 -200 220 -110 {lab=vdd}
N 220 -80 260 -80 {lab=vdd}
N 260 -80 260 -200 {lab=vdd}
N 220 -50 220 50 {lab=out}
N 220 110 220 200 {lab=vss}
N 220 80 260 80 {lab=vss}
N 260 80 260 200 {lab=vss}
N 220 0 560 0 {lab=out}
N 360 -80 360 0 {lab=out}
N 360 0 360 80 {lab=out}
N 400 -110 400 -200 {lab=vdd}
N 400 -50 400 -80 {lab=vdd}
N 400 -80 440 -80 {lab=vdd}
N 440 -80 440 -200 {lab=vdd}
N 400 50 400 80 {lab=vss}
N 400 110 400 200 {lab=vss}
N 400 80 440 80 {lab=vss}
N 440 80 440 200 {lab=vss}
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -80 0 0 {name=M5 l=0.13u w=12.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 80 0 0 {name=M6 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same size as the first clock inverter of cmos_demux8} 40 -150 0 0 0.2 0.2 {}
T {same size as the first clock inverter} 40 120 0 0 0.2 0.2 {}
T {same size as the ck driver of cmos_demux8} 240 -150 0 0 0.2 0.2 {}
T {same size as the ck driver} 240 120 0 0 0.2 0.2 {}
T {gate load: the pmos clock gates of the eight shift register stages} 420 -150 0 0 0.2 0.2 {}
T {gate load: their nmos clock gates} 420 120 0 0 0.2 0.2 {}
