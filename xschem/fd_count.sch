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
T {wire estimates, 200 um from fd} -60 -300 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 -200 0 0 {name=C1 m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 120 -200 0 0 {name=C2 m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l3 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/capa.sym} 240 -200 0 0 {name=C3 m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 240 -230 0 1 {name=l5 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 240 -170 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 -200 0 0 {name=C4 m=1 value=15f lvs_ignore=open}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l7 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l8 sig_type=std_logic lab=vss}
T {up events} -60 -60 0 0 0.2 0.2 {}
C {xschem/count_slice.sym} 60 80 0 0 {name=xup}
C {devices/lab_pin.sym} 0 30 0 0 {name=l9 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 0 50 0 0 {name=l10 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 0 70 0 0 {name=l11 sig_type=std_logic lab=coarse_en}
C {devices/lab_pin.sym} 0 90 0 0 {name=l12 sig_type=std_logic lab=cnt_rst}
C {devices/lab_pin.sym} 0 110 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 10 0 1 {name=l14 sig_type=std_logic lab=up_c0}
C {devices/lab_pin.sym} 120 30 0 1 {name=l15 sig_type=std_logic lab=up_c1}
C {devices/lab_pin.sym} 120 50 0 1 {name=l16 sig_type=std_logic lab=up_c2}
C {devices/lab_pin.sym} 120 70 0 1 {name=l17 sig_type=std_logic lab=up_c3}
C {devices/lab_pin.sym} 120 90 0 1 {name=l18 sig_type=std_logic lab=up_f0}
C {devices/lab_pin.sym} 120 110 0 1 {name=l19 sig_type=std_logic lab=up_f1}
C {devices/lab_pin.sym} 120 130 0 1 {name=l20 sig_type=std_logic lab=up_f2}
C {devices/lab_pin.sym} 120 150 0 1 {name=l21 sig_type=std_logic lab=up_f3}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l22 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 190 0 1 {name=l24 sig_type=std_logic lab=vss}
T {down events} -60 340 0 0 0.2 0.2 {}
C {xschem/count_slice.sym} 60 480 0 0 {name=xdn}
C {devices/lab_pin.sym} 0 430 0 0 {name=l25 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 0 450 0 0 {name=l26 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 0 470 0 0 {name=l27 sig_type=std_logic lab=coarse_en}
C {devices/lab_pin.sym} 0 490 0 0 {name=l28 sig_type=std_logic lab=cnt_rst}
C {devices/lab_pin.sym} 0 510 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 410 0 1 {name=l30 sig_type=std_logic lab=dn_c0}
C {devices/lab_pin.sym} 120 430 0 1 {name=l31 sig_type=std_logic lab=dn_c1}
C {devices/lab_pin.sym} 120 450 0 1 {name=l32 sig_type=std_logic lab=dn_c2}
C {devices/lab_pin.sym} 120 470 0 1 {name=l33 sig_type=std_logic lab=dn_c3}
C {devices/lab_pin.sym} 120 490 0 1 {name=l34 sig_type=std_logic lab=dn_f0}
C {devices/lab_pin.sym} 120 510 0 1 {name=l35 sig_type=std_logic lab=dn_f1}
C {devices/lab_pin.sym} 120 530 0 1 {name=l36 sig_type=std_logic lab=dn_f2}
C {devices/lab_pin.sym} 120 550 0 1 {name=l37 sig_type=std_logic lab=dn_f3}
C {devices/lab_pin.sym} 40 370 0 0 {name=l38 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 80 370 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 590 0 1 {name=l40 sig_type=std_logic lab=vss}
