v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p100 lab=padp}
C {devices/iopin.sym} -400 -560 0 0 {name=p101 lab=padn}
C {devices/opin.sym} -400 -520 0 0 {name=p102 lab=vterm}
C {devices/iopin.sym} -400 -480 0 0 {name=p103 lab=vcc}
C {devices/iopin.sym} -400 -440 0 0 {name=p104 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=10e-6 l=1.654e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vterm}
T {50 ohm, 10u wide for 8 mA} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R2 w=10e-6 l=1.654e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l3 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 240 30 0 0 {name=l4 sig_type=std_logic lab=vterm}
C {sg13g2_pr/diodevdd_2kv.sym} 480 0 0 0 {name=D1 model=diodevdd_2kv spiceprefix=X m=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 30 0 0 {name=l6 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 450 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {esd} 510 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 720 0 0 0 {name=D2 model=diodevss_2kv spiceprefix=X m=1}
C {devices/lab_pin.sym} 690 0 0 0 {name=l8 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 960 0 0 0 {name=D3 model=diodevdd_2kv spiceprefix=X m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 960 30 0 0 {name=l12 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 930 0 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 1200 0 0 0 {name=D4 model=diodevss_2kv spiceprefix=X m=1}
C {devices/lab_pin.sym} 1170 0 0 0 {name=l14 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l15 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 200 0 0 {name=C1 value=145f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=vss}
T {pad estimate, kit pad is empty} 30 130 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 200 0 0 {name=C2 value=145f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 240 170 0 0 {name=l19 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 240 230 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=R3 w=1e-6 l=5.77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 170 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 230 0 0 {name=l22 sig_type=std_logic lab=vterm}
T {0.88 vcc at 200 uA} 510 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R4 w=1e-6 l=42.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l23 sig_type=std_logic lab=vterm}
C {devices/lab_pin.sym} 720 230 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=C3 model=cap_cmim w=26e-6 l=26e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l25 sig_type=std_logic lab=vterm}
C {devices/lab_pin.sym} 960 230 0 0 {name=l26 sig_type=std_logic lab=vss}
T {8 pF keeps the pad resistive} 990 130 0 0 0.2 0.2 {}
