v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -1200 0 0 {name=p1 lab=upp}
C {devices/ipin.sym} -600 -1160 0 0 {name=p2 lab=upn}
C {devices/ipin.sym} -600 -1120 0 0 {name=p3 lab=dnp}
C {devices/ipin.sym} -600 -1080 0 0 {name=p4 lab=dnn}
C {devices/ipin.sym} -600 -1040 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -600 -1000 0 0 {name=p6 lab=trim_up}
C {devices/ipin.sym} -600 -960 0 0 {name=p7 lab=trim_dn}
C {devices/iopin.sym} -600 -920 0 0 {name=p8 lab=vf}
C {devices/ipin.sym} -600 -880 0 0 {name=p9 lab=vctl}
C {devices/ipin.sym} -600 -840 0 0 {name=p10 lab=nbias}
C {devices/iopin.sym} -600 -800 0 0 {name=p11 lab=vcc}
C {devices/iopin.sym} -600 -760 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 -720 0 0 {name=p13 lab=vss}
T {cascode bias and dump node, vcas = 0.6 vcc, vclamp 0.3 V lower} -200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rvc1 w=2.0e-6 l=19.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vcas}
T {1.5 kohm source for the dumped currents} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rvc2 w=2.0e-6 l=5.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=vclamp}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rvc3 w=2.0e-6 l=22.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {up source, always on, steered to vf or to vcas} -200 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mpb l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l7 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 400 0 0 {name=l8 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 430 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 400 0 1 {name=l10 sig_type=std_logic lab=vcc}
T {mirror input} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Qpb model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 370 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 180 400 0 0 {name=l12 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 220 430 0 1 {name=l13 sig_type=std_logic lab=pbias_e}
C {devices/lab_pin.sym} 220 400 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mpbn l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l15 sig_type=std_logic lab=pbias_e}
C {devices/lab_pin.sym} 380 400 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 430 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l18 sig_type=std_logic lab=vss}
T {20 uA} 430 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=Mps l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 580 400 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 430 0 1 {name=l21 sig_type=std_logic lab=up_src}
C {devices/lab_pin.sym} 620 400 0 1 {name=l22 sig_type=std_logic lab=vcc}
T {If} 630 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=Mpu1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l23 sig_type=std_logic lab=up_src}
C {devices/lab_pin.sym} 780 400 0 0 {name=l24 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 820 430 0 1 {name=l25 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 820 400 0 1 {name=l26 sig_type=std_logic lab=vcc}
T {to vf} 830 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Mpu2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l27 sig_type=std_logic lab=up_src}
C {devices/lab_pin.sym} 980 400 0 0 {name=l28 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l29 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l30 sig_type=std_logic lab=vcc}
T {to dump} 1030 330 0 0 0.2 0.2 {}
T {up gate driver: 0.7 V swing, 0.3 V under vcc so the off switch is reverse biased} -200 680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Qfup model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l31 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 800 0 0 {name=l32 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 20 830 0 1 {name=l33 sig_type=std_logic lab=up_f_p}
C {devices/lab_pin.sym} 20 800 0 1 {name=l34 sig_type=std_logic lab=vss}
T {0.1 mA} 30 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=Rfup w=1.0e-6 l=19.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l35 sig_type=std_logic lab=up_f_p}
C {devices/lab_pin.sym} 200 830 0 0 {name=l36 sig_type=std_logic lab=up_f_p_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Mfup l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l37 sig_type=std_logic lab=up_f_p_r}
C {devices/lab_pin.sym} 380 800 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 830 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=Qfun model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 770 0 1 {name=l41 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 580 800 0 0 {name=l42 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 620 830 0 1 {name=l43 sig_type=std_logic lab=up_f_n}
C {devices/lab_pin.sym} 620 800 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=Rfun w=1.0e-6 l=19.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l45 sig_type=std_logic lab=up_f_n}
C {devices/lab_pin.sym} 800 830 0 0 {name=l46 sig_type=std_logic lab=up_f_n_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mfun l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l47 sig_type=std_logic lab=up_f_n_r}
C {devices/lab_pin.sym} 980 800 0 0 {name=l48 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=Qgd1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l51 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l52 sig_type=std_logic lab=up_f_p}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l53 sig_type=std_logic lab=gd_t}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 800 0 0 {name=Qgd2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l55 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l56 sig_type=std_logic lab=up_f_n}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l57 sig_type=std_logic lab=gd_t}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=Mgd l=0.5u w=4u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l59 sig_type=std_logic lab=gd_t}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l61 sig_type=std_logic lab=gd_s}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l62 sig_type=std_logic lab=vss}
T {0.3 mA} 1630 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=Mgde l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l63 sig_type=std_logic lab=gd_s}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l64 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=Mgdk l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l67 sig_type=std_logic lab=gd_t}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l68 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l70 sig_type=std_logic lab=vss}
T {5 uA keeps gd_t down while disabled} 2030 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 800 0 0 {name=Rgc w=1.0e-6 l=4.79e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 770 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2200 830 0 0 {name=l72 sig_type=std_logic lab=gate_top}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=Rgon w=1.0e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l73 sig_type=std_logic lab=gate_top}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l74 sig_type=std_logic lab=gate_on}
C {sg13g2_pr/rppd.sym} 2600 800 0 0 {name=Rgoff w=1.0e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 770 0 0 {name=l75 sig_type=std_logic lab=gate_top}
C {devices/lab_pin.sym} 2600 830 0 0 {name=l76 sig_type=std_logic lab=gate_off}
T {gate pulls while disabled: dump, or vf for a trim pulse} -200 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Qgo model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l77 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l78 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l79 sig_type=std_logic lab=go_e}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mgo l=0.5u w=4u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l81 sig_type=std_logic lab=go_e}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l83 sig_type=std_logic lab=go_s}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Mgoe l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l85 sig_type=std_logic lab=go_s}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l86 sig_type=std_logic lab=hold_sel}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=Qgt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l89 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l90 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l91 sig_type=std_logic lab=gt_e}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mgt l=0.5u w=4u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l93 sig_type=std_logic lab=gt_e}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l95 sig_type=std_logic lab=gt_s}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=Mgte l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l97 sig_type=std_logic lab=gt_s}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l98 sig_type=std_logic lab=trim_up_pulse}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mgk l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l101 sig_type=std_logic lab=gt_e}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {10 uA keeps gt_e near its on level} 1230 1130 0 0 0.2 0.2 {}
T {down sink, steered from vf or from vcas} -200 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=Qfdp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l105 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l106 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l107 sig_type=std_logic lab=dn_f_p}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {tap keeps the off side 0.4 V down} 30 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=Rfdpt w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l109 sig_type=std_logic lab=dn_f_p}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l110 sig_type=std_logic lab=dn_f_low}
T {0.1 V lower} 230 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1600 0 0 {name=Rfdp w=1.0e-6 l=15.29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l111 sig_type=std_logic lab=dn_f_low}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l112 sig_type=std_logic lab=dn_f_p_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=Mfdp l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l113 sig_type=std_logic lab=dn_f_p_r}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l114 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1600 0 0 {name=Qfdn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l117 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l118 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l119 sig_type=std_logic lab=dn_f_n}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=Rfdn w=1.0e-6 l=19.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l121 sig_type=std_logic lab=dn_f_n}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l122 sig_type=std_logic lab=dn_f_n_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=Mfdn l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l123 sig_type=std_logic lab=dn_f_n_r}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l124 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1600 0 0 {name=Qdd1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l127 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l128 sig_type=std_logic lab=dn_f_low}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l129 sig_type=std_logic lab=dd_t}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1600 0 0 {name=Qdd2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l131 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l132 sig_type=std_logic lab=dn_f_n}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l133 sig_type=std_logic lab=dd_t}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=Mdd l=0.5u w=0.69u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l135 sig_type=std_logic lab=dd_t}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l136 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l137 sig_type=std_logic lab=dd_s}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l138 sig_type=std_logic lab=vss}
T {If with the keep-alive} 1830 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=Mdde l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 1 {name=l139 sig_type=std_logic lab=dd_s}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l140 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2020 1630 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1600 0 0 {name=Mddk l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1570 0 1 {name=l143 sig_type=std_logic lab=dd_t}
C {devices/lab_pin.sym} 2180 1600 0 0 {name=l144 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2220 1630 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 1600 0 1 {name=l146 sig_type=std_logic lab=vss}
T {5 uA keeps dd_t down while disabled} 2230 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 1600 0 0 {name=Qtd model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l147 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l148 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l149 sig_type=std_logic lab=td_e}
C {devices/lab_pin.sym} 2420 1600 0 1 {name=l150 sig_type=std_logic lab=vss}
T {trim sink} 2430 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 1600 0 0 {name=Qtk model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 1570 0 1 {name=l151 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2580 1600 0 0 {name=l152 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 2620 1630 0 1 {name=l153 sig_type=std_logic lab=td_e}
C {devices/lab_pin.sym} 2620 1600 0 1 {name=l154 sig_type=std_logic lab=vss}
T {holds td_e up while the trim is off} 2630 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=Mtd l=0.5u w=0.92u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=l155 sig_type=std_logic lab=td_e}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l156 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2820 1630 0 1 {name=l157 sig_type=std_logic lab=td_s}
C {devices/lab_pin.sym} 2820 1600 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=Mtde l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1570 0 1 {name=l159 sig_type=std_logic lab=td_s}
C {devices/lab_pin.sym} 2980 1600 0 0 {name=l160 sig_type=std_logic lab=trim_dn_pulse}
C {devices/lab_pin.sym} 3020 1630 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 1600 0 1 {name=l162 sig_type=std_logic lab=vss}
T {trim one-shots, active while en is low} -200 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=Miu1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l164 sig_type=std_logic lab=trim_up}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l165 sig_type=std_logic lab=tu1}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=Miu1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l167 sig_type=std_logic lab=tu1}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l168 sig_type=std_logic lab=trim_up}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=Miu2p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l172 sig_type=std_logic lab=tu1}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l173 sig_type=std_logic lab=tu2}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=Miu2n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l175 sig_type=std_logic lab=tu2}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l176 sig_type=std_logic lab=tu1}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=Miu3p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l180 sig_type=std_logic lab=tu2}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l181 sig_type=std_logic lab=tu3}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=Miu3n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 1 {name=l183 sig_type=std_logic lab=tu3}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l184 sig_type=std_logic lab=tu2}
C {devices/lab_pin.sym} 1020 2030 0 1 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=Miu4p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l188 sig_type=std_logic lab=tu3}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l189 sig_type=std_logic lab=tu4}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=Miu4n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l191 sig_type=std_logic lab=tu4}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l192 sig_type=std_logic lab=tu3}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=Mnup1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l196 sig_type=std_logic lab=tu1}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l197 sig_type=std_logic lab=nu_s1}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=Mnup2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l199 sig_type=std_logic lab=nu_s1}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l200 sig_type=std_logic lab=tu4}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l201 sig_type=std_logic lab=nu_s2}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=Mnup3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l203 sig_type=std_logic lab=nu_s2}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l204 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l205 sig_type=std_logic lab=trim_up_pulse}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2000 0 0 {name=Mnun1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 1970 0 1 {name=l207 sig_type=std_logic lab=trim_up_pulse}
C {devices/lab_pin.sym} 2180 2000 0 0 {name=l208 sig_type=std_logic lab=tu1}
C {devices/lab_pin.sym} 2220 2030 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 2000 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=Mnun2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1970 0 1 {name=l211 sig_type=std_logic lab=trim_up_pulse}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l212 sig_type=std_logic lab=tu4}
C {devices/lab_pin.sym} 2420 2030 0 1 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 2000 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2000 0 0 {name=Mnun3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1970 0 1 {name=l215 sig_type=std_logic lab=trim_up_pulse}
C {devices/lab_pin.sym} 2580 2000 0 0 {name=l216 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2620 2030 0 1 {name=l217 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 2000 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2000 0 0 {name=Mnhp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1970 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 2000 0 0 {name=l220 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2820 2030 0 1 {name=l221 sig_type=std_logic lab=nh_s1}
C {devices/lab_pin.sym} 2820 2000 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2000 0 0 {name=Mnhp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1970 0 1 {name=l223 sig_type=std_logic lab=nh_s1}
C {devices/lab_pin.sym} 2980 2000 0 0 {name=l224 sig_type=std_logic lab=trim_up_pulse}
C {devices/lab_pin.sym} 3020 2030 0 1 {name=l225 sig_type=std_logic lab=hold_sel}
C {devices/lab_pin.sym} 3020 2000 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2000 0 0 {name=Mnhn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 1970 0 1 {name=l227 sig_type=std_logic lab=hold_sel}
C {devices/lab_pin.sym} 3180 2000 0 0 {name=l228 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3220 2030 0 1 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 2000 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 2000 0 0 {name=Mnhn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 1970 0 1 {name=l231 sig_type=std_logic lab=hold_sel}
C {devices/lab_pin.sym} 3380 2000 0 0 {name=l232 sig_type=std_logic lab=trim_up_pulse}
C {devices/lab_pin.sym} 3420 2030 0 1 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 2000 0 1 {name=l234 sig_type=std_logic lab=vss}
T {} -200 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mid1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l236 sig_type=std_logic lab=trim_dn}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l237 sig_type=std_logic lab=td1}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=Mid1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 1 {name=l239 sig_type=std_logic lab=td1}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l240 sig_type=std_logic lab=trim_dn}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l241 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2400 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=Mid2p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l244 sig_type=std_logic lab=td1}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l245 sig_type=std_logic lab=td2}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=Mid2n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l247 sig_type=std_logic lab=td2}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l248 sig_type=std_logic lab=td1}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l249 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=Mid3p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l252 sig_type=std_logic lab=td2}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l253 sig_type=std_logic lab=td3}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=Mid3n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l255 sig_type=std_logic lab=td3}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l256 sig_type=std_logic lab=td2}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=Mid4p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l260 sig_type=std_logic lab=td3}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l261 sig_type=std_logic lab=td4}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=Mid4n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 0 1 {name=l263 sig_type=std_logic lab=td4}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l264 sig_type=std_logic lab=td3}
C {devices/lab_pin.sym} 1420 2430 0 1 {name=l265 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 2400 0 1 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=Mndp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l268 sig_type=std_logic lab=td1}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l269 sig_type=std_logic lab=nd_s1}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=Mndp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l271 sig_type=std_logic lab=nd_s1}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l272 sig_type=std_logic lab=td4}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l273 sig_type=std_logic lab=nd_s2}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l274 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=Mndp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l275 sig_type=std_logic lab=nd_s2}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l276 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l277 sig_type=std_logic lab=trim_dn_pulse}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l278 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2400 0 0 {name=Mndn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 2370 0 1 {name=l279 sig_type=std_logic lab=trim_dn_pulse}
C {devices/lab_pin.sym} 2180 2400 0 0 {name=l280 sig_type=std_logic lab=td1}
C {devices/lab_pin.sym} 2220 2430 0 1 {name=l281 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 2400 0 1 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=Mndn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l283 sig_type=std_logic lab=trim_dn_pulse}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l284 sig_type=std_logic lab=td4}
C {devices/lab_pin.sym} 2420 2430 0 1 {name=l285 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 2400 0 1 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2400 0 0 {name=Mndn3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 2370 0 1 {name=l287 sig_type=std_logic lab=trim_dn_pulse}
C {devices/lab_pin.sym} 2580 2400 0 0 {name=l288 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2620 2430 0 1 {name=l289 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 2400 0 1 {name=l290 sig_type=std_logic lab=vss}
T {filter capacitor} -200 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=Cf model=cap_cmim w=26.0e-6 l=26.0e-6 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l291 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l292 sig_type=std_logic lab=vctl}
T {10 pF} 30 2730 0 0 0.2 0.2 {}
