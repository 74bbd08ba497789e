v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -800 0 0 {name=p1 lab=upp}
C {devices/ipin.sym} -400 -760 0 0 {name=p2 lab=upn}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=dnp}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=dnn}
C {devices/ipin.sym} -400 -640 0 0 {name=p5 lab=coarse_en}
C {devices/ipin.sym} -400 -600 0 0 {name=p6 lab=cnt_rst}
C {devices/opin.sym} -400 -560 0 0 {name=p7 lab=up_c0}
C {devices/opin.sym} -400 -520 0 0 {name=p8 lab=up_c1}
C {devices/opin.sym} -400 -480 0 0 {name=p9 lab=up_c2}
C {devices/opin.sym} -400 -440 0 0 {name=p10 lab=up_c3}
C {devices/opin.sym} -400 -400 0 0 {name=p11 lab=dn_c0}
C {devices/opin.sym} -400 -360 0 0 {name=p12 lab=dn_c1}
C {devices/opin.sym} -400 -320 0 0 {name=p13 lab=dn_c2}
C {devices/opin.sym} -400 -280 0 0 {name=p14 lab=dn_c3}
C {devices/opin.sym} -400 -240 0 0 {name=p15 lab=up_f0}
C {devices/opin.sym} -400 -200 0 0 {name=p16 lab=up_f1}
C {devices/opin.sym} -400 -160 0 0 {name=p17 lab=up_f2}
C {devices/opin.sym} -400 -120 0 0 {name=p18 lab=up_f3}
C {devices/opin.sym} -400 -80 0 0 {name=p19 lab=dn_f0}
C {devices/opin.sym} -400 -40 0 0 {name=p20 lab=dn_f1}
C {devices/opin.sym} -400 0 0 0 {name=p21 lab=dn_f2}
C {devices/opin.sym} -400 40 0 0 {name=p22 lab=dn_f3}
C {devices/ipin.sym} -400 80 0 0 {name=p23 lab=nbias}
C {devices/iopin.sym} -400 120 0 0 {name=p24 lab=vcc}
C {devices/iopin.sym} -400 160 0 0 {name=p25 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p26 lab=vss}
T {event inputs at collector level from fd, counts at cmos level to the logic} -400 -900 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -400 0 0 {name=l1 sig_type=std_logic lab=vcc}
N 0 -400 1400 -400 {lab=vcc}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l2 sig_type=std_logic lab=vdd}
N 0 -360 1400 -360 {lab=vdd}
C {devices/lab_pin.sym} 0 400 0 0 {name=l3 sig_type=std_logic lab=vss}
N 0 400 1400 400 {lab=vss}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l4 sig_type=std_logic lab=dnp}
N 0 -250 1100 -250 {lab=dnp}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l5 sig_type=std_logic lab=dnn}
N 0 -230 1080 -230 {lab=dnn}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l6 sig_type=std_logic lab=upp}
N 0 -50 540 -50 {lab=upp}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l7 sig_type=std_logic lab=upn}
N 0 -30 540 -30 {lab=upn}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l8 sig_type=std_logic lab=coarse_en}
N 0 -10 540 -10 {lab=coarse_en}
C {devices/lab_pin.sym} 0 10 0 0 {name=l9 sig_type=std_logic lab=cnt_rst}
N 0 10 540 10 {lab=cnt_rst}
C {devices/lab_pin.sym} 0 30 0 0 {name=l10 sig_type=std_logic lab=nbias}
N 0 30 540 30 {lab=nbias}
T {wire estimates, 200 um from fd} 80 240 0 0 0.2 0.2 {}
N 100 -50 100 270 {lab=upp}
C {devices/capa.sym} 100 300 0 0 {name=C1 m=1 value=15f lvs_ignore=open}
N 100 330 100 400 {lab=vss}
N 160 -30 160 270 {lab=upn}
C {devices/capa.sym} 160 300 0 0 {name=C2 m=1 value=15f lvs_ignore=open}
N 160 330 160 400 {lab=vss}
N 220 -250 220 270 {lab=dnp}
C {devices/capa.sym} 220 300 0 0 {name=C3 m=1 value=15f lvs_ignore=open}
N 220 330 220 400 {lab=vss}
N 280 -230 280 270 {lab=dnn}
C {devices/capa.sym} 280 300 0 0 {name=C4 m=1 value=15f lvs_ignore=open}
N 280 330 280 400 {lab=vss}
T {up events} 540 -160 0 0 0.2 0.2 {}
C {xschem/count_slice.sym} 600 0 0 0 {name=xup}
N 580 -110 580 -400 {lab=vcc}
N 620 -110 620 -360 {lab=vdd}
N 600 110 600 400 {lab=vss}
N 660 -70 720 -70 {lab=up_c0}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l11 sig_type=std_logic lab=up_c0}
N 660 -50 720 -50 {lab=up_c1}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l12 sig_type=std_logic lab=up_c1}
N 660 -30 720 -30 {lab=up_c2}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=up_c2}
N 660 -10 720 -10 {lab=up_c3}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l14 sig_type=std_logic lab=up_c3}
N 660 10 720 10 {lab=up_f0}
C {devices/lab_pin.sym} 720 10 0 1 {name=l15 sig_type=std_logic lab=up_f0}
N 660 30 720 30 {lab=up_f1}
C {devices/lab_pin.sym} 720 30 0 1 {name=l16 sig_type=std_logic lab=up_f1}
N 660 50 720 50 {lab=up_f2}
C {devices/lab_pin.sym} 720 50 0 1 {name=l17 sig_type=std_logic lab=up_f2}
N 660 70 720 70 {lab=up_f3}
C {devices/lab_pin.sym} 720 70 0 1 {name=l18 sig_type=std_logic lab=up_f3}
N 480 -10 480 160 {lab=coarse_en}
N 480 160 1060 160 {lab=coarse_en}
N 1060 160 1060 -10 {lab=coarse_en}
N 1060 -10 1140 -10 {lab=coarse_en}
N 460 10 460 180 {lab=cnt_rst}
N 460 180 1040 180 {lab=cnt_rst}
N 1040 180 1040 10 {lab=cnt_rst}
N 1040 10 1140 10 {lab=cnt_rst}
N 440 30 440 200 {lab=nbias}
N 440 200 1020 200 {lab=nbias}
N 1020 200 1020 30 {lab=nbias}
N 1020 30 1140 30 {lab=nbias}
N 1100 -250 1100 -50 {lab=dnp}
N 1100 -50 1140 -50 {lab=dnp}
N 1080 -230 1080 -30 {lab=dnn}
N 1080 -30 1140 -30 {lab=dnn}
T {down events} 1140 -160 0 0 0.2 0.2 {}
C {xschem/count_slice.sym} 1200 0 0 0 {name=xdn}
N 1180 -110 1180 -400 {lab=vcc}
N 1220 -110 1220 -360 {lab=vdd}
N 1200 110 1200 400 {lab=vss}
N 1260 -70 1320 -70 {lab=dn_c0}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l19 sig_type=std_logic lab=dn_c0}
N 1260 -50 1320 -50 {lab=dn_c1}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l20 sig_type=std_logic lab=dn_c1}
N 1260 -30 1320 -30 {lab=dn_c2}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=dn_c2}
N 1260 -10 1320 -10 {lab=dn_c3}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l22 sig_type=std_logic lab=dn_c3}
N 1260 10 1320 10 {lab=dn_f0}
C {devices/lab_pin.sym} 1320 10 0 1 {name=l23 sig_type=std_logic lab=dn_f0}
N 1260 30 1320 30 {lab=dn_f1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l24 sig_type=std_logic lab=dn_f1}
N 1260 50 1320 50 {lab=dn_f2}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l25 sig_type=std_logic lab=dn_f2}
N 1260 70 1320 70 {lab=dn_f3}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l26 sig_type=std_logic lab=dn_f3}
