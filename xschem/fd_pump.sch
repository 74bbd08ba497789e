v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=upp}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=upn}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=dnp}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=dnn}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=trim_up}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=trim_dn}
C {devices/iopin.sym} -600 -320 0 0 {name=p8 lab=vf}
C {devices/ipin.sym} -600 -280 0 0 {name=p9 lab=vctl}
C {devices/ipin.sym} -600 -240 0 0 {name=p10 lab=nbias}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=vcc}
C {devices/iopin.sym} -600 -160 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -600 -120 0 0 {name=p13 lab=vss}
C {devices/ipin.sym} -600 -80 0 0 {name=p14 lab=vf_preset}
T {up inputs, followers} -20 -200 0 0 0.3 0.3 {}
T {up gate driver, 0.7 V swing 0.3 V under vcc} 480 -200 0 0 0.3 0.3 {}
T {gate pulls while disabled} 980 -200 0 0 0.3 0.3 {}
T {up source, If to vf or to vcas} 1730 -200 0 0 0.3 0.3 {}
T {vcas = 0.6 vcc, vclamp 0.3 V lower} 2480 -200 0 0 0.3 0.3 {}
T {dn inputs and sink from vf or vcas} 2730 -200 0 0 0.3 0.3 {}
T {trim sink: a fifth of the tail} 3730 -200 0 0 0.3 0.3 {}
T {filter capacitor} 4230 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qfup model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -80 0 1 {name=lQfupc sig_type=std_logic lab=vcc}
N 20 -30 20 -80 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=lQfupb sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 20 0 0 1 {name=lQfups sig_type=std_logic lab=vss}
T {0.1 mA follower} 40 -60 0 0 0.2 0.2 {}
N 20 30 20 170 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=lQfupe sig_type=std_logic lab=up_f_p}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=Rfup w=1.0e-6 l=19.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 kohm, 0.5 V drop} 40 170 0 0 0.2 0.2 {}
N 20 230 20 370 {}
C {devices/lab_pin.sym} 20 230 0 1 {name=lRfupm sig_type=std_logic lab=up_f_p_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mfup l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMfupg sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMfupb sig_type=std_logic lab=vss}
T {one unit} 40 340 0 0 0.2 0.2 {}
N 20 430 20 480 {}
C {devices/lab_pin.sym} 20 480 0 1 {name=lMfups sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 250 0 0 0 {name=Qfun model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 270 -80 0 1 {name=lQfunc sig_type=std_logic lab=vcc}
N 270 -30 270 -80 {}
C {devices/lab_pin.sym} 230 0 0 0 {name=lQfunb sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 270 0 0 1 {name=lQfuns sig_type=std_logic lab=vss}
N 270 30 270 170 {}
C {devices/lab_pin.sym} 270 30 0 1 {name=lQfune sig_type=std_logic lab=up_f_n}
C {sg13g2_pr/rppd.sym} 270 200 0 0 {name=Rfun w=1.0e-6 l=19.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 270 230 270 370 {}
C {devices/lab_pin.sym} 270 230 0 1 {name=lRfunm sig_type=std_logic lab=up_f_n_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=Mfun l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 400 0 0 {name=lMfung sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 270 400 0 1 {name=lMfunb sig_type=std_logic lab=vss}
N 270 430 270 480 {}
C {devices/lab_pin.sym} 270 480 0 1 {name=lMfuns sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=Rgc w=1.0e-6 l=4.79e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -80 0 1 {name=lRgcp sig_type=std_logic lab=vcc}
N 520 -30 520 -80 {}
T {0.3 V under vcc} 540 -30 0 0 0.2 0.2 {}
N 520 30 520 170 {}
C {devices/lab_pin.sym} 520 30 0 1 {name=lRgcm sig_type=std_logic lab=gate_top}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=Rgon w=1.0e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 kohm, 0.7 V swing} 540 170 0 0 0.2 0.2 {}
N 520 230 520 370 {}
C {devices/lab_pin.sym} 520 230 0 1 {name=lRgonm sig_type=std_logic lab=gate_on}
C {sg13g2_pr/npn13G2.sym} 500 400 0 0 {name=Qgd1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 480 400 0 0 {name=lQgd1b sig_type=std_logic lab=up_f_p}
C {devices/lab_pin.sym} 520 400 0 1 {name=lQgd1s sig_type=std_logic lab=vss}
N 520 430 520 570 {}
C {devices/lab_pin.sym} 520 430 0 1 {name=lQgd1e sig_type=std_logic lab=gd_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=Mgd l=0.5u w=4u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=lMgdg sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 520 600 0 1 {name=lMgdb sig_type=std_logic lab=vss}
T {0.3 mA} 540 540 0 0 0.2 0.2 {}
N 520 630 520 770 {}
C {devices/lab_pin.sym} 520 630 0 1 {name=lMgds sig_type=std_logic lab=gd_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=Mgde l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 800 0 0 {name=lMgdeg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 800 0 1 {name=lMgdeb sig_type=std_logic lab=vss}
T {enable, wide for a small drop} 540 740 0 0 0.2 0.2 {}
N 520 830 520 880 {}
C {devices/lab_pin.sym} 520 880 0 1 {name=lMgdes sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 770 200 0 0 {name=Rgoff w=1.0e-6 l=11.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 770 120 0 1 {name=lRgoffp sig_type=std_logic lab=gate_top}
N 770 170 770 120 {}
N 770 230 770 370 {}
C {devices/lab_pin.sym} 770 230 0 1 {name=lRgoffm sig_type=std_logic lab=gate_off}
C {sg13g2_pr/npn13G2.sym} 750 400 0 0 {name=Qgd2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 730 400 0 0 {name=lQgd2b sig_type=std_logic lab=up_f_n}
C {devices/lab_pin.sym} 770 400 0 1 {name=lQgd2s sig_type=std_logic lab=vss}
N 770 430 770 480 {}
C {devices/lab_pin.sym} 770 480 0 1 {name=lQgd2e sig_type=std_logic lab=gd_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 700 0 0 {name=Mgdk l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 620 0 1 {name=lMgdkd sig_type=std_logic lab=gd_t}
N 770 670 770 620 {}
C {devices/lab_pin.sym} 730 700 0 0 {name=lMgdkg sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 770 700 0 1 {name=lMgdkb sig_type=std_logic lab=vss}
T {5 uA keeps gd_t down while disabled} 790 640 0 0 0.2 0.2 {}
N 770 730 770 780 {}
C {devices/lab_pin.sym} 770 780 0 1 {name=lMgdks sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=Qgo model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 320 0 1 {name=lQgoc sig_type=std_logic lab=gate_off}
N 1020 370 1020 320 {}
C {devices/lab_pin.sym} 980 400 0 0 {name=lQgob sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1020 400 0 1 {name=lQgos sig_type=std_logic lab=vss}
T {holds the switch gates at dump} 1040 340 0 0 0.2 0.2 {}
N 1020 430 1020 570 {}
C {devices/lab_pin.sym} 1020 430 0 1 {name=lQgoe sig_type=std_logic lab=go_e}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=Mgo l=0.5u w=4u ng=2 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 600 0 0 {name=lMgog sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 600 0 1 {name=lMgob sig_type=std_logic lab=vss}
T {0.3 mA, as the driver} 1040 540 0 0 0.2 0.2 {}
N 1020 630 1020 770 {}
C {devices/lab_pin.sym} 1020 630 0 1 {name=lMgos sig_type=std_logic lab=go_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mgoe l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 800 0 0 {name=lMgoeg sig_type=std_logic lab=hold_sel}
C {devices/lab_pin.sym} 1020 800 0 1 {name=lMgoeb sig_type=std_logic lab=vss}
N 1020 830 1020 880 {}
C {devices/lab_pin.sym} 1020 880 0 1 {name=lMgoes sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1250 400 0 0 {name=Qgt model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1270 320 0 1 {name=lQgtc sig_type=std_logic lab=gate_trim}
C {sg13g2_pr/rppd.sym} 1270 200 0 0 {name=Rgt w=1.0e-6 l=26.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1270 120 0 1 {name=lRgtp sig_type=std_logic lab=gate_top}
N 1270 170 1270 120 {}
T {7 kohm, 0.7 V swing at 0.1 mA, as gate_off} 1290 170 0 0 0.2 0.2 {}
N 1270 230 1270 320 {}
N 1270 370 1270 320 {}
C {devices/lab_pin.sym} 1230 400 0 0 {name=lQgtb sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1270 400 0 1 {name=lQgts sig_type=std_logic lab=vss}
T {pulls gate_trim for a trim up} 1290 340 0 0 0.2 0.2 {}
N 1270 430 1270 570 {}
C {devices/lab_pin.sym} 1270 430 0 1 {name=lQgte sig_type=std_logic lab=gt_e}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=Mgt l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.1 mA} 1290 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1230 600 0 0 {name=lMgtg sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1270 600 0 1 {name=lMgtb sig_type=std_logic lab=vss}
N 1270 630 1270 770 {}
C {devices/lab_pin.sym} 1270 630 0 1 {name=lMgts sig_type=std_logic lab=gt_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 800 0 0 {name=Mgte l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 800 0 0 {name=lMgteg sig_type=std_logic lab=trim_up_pulse}
C {devices/lab_pin.sym} 1270 800 0 1 {name=lMgteb sig_type=std_logic lab=vss}
N 1270 830 1270 880 {}
C {devices/lab_pin.sym} 1270 880 0 1 {name=lMgtes sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=Mgk l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 520 0 1 {name=lMgkd sig_type=std_logic lab=gt_e}
N 1520 570 1520 520 {}
C {devices/lab_pin.sym} 1480 600 0 0 {name=lMgkg sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1520 600 0 1 {name=lMgkb sig_type=std_logic lab=vss}
T {10 uA keeps gt_e near its on level} 1540 540 0 0 0.2 0.2 {}
N 1520 630 1520 680 {}
C {devices/lab_pin.sym} 1520 680 0 1 {name=lMgks sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=Mpb l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -80 0 1 {name=lMpbs sig_type=std_logic lab=vcc}
N 1770 -30 1770 -80 {}
C {devices/lab_pin.sym} 1730 0 0 0 {name=lMpbg sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1770 0 0 1 {name=lMpbb sig_type=std_logic lab=vcc}
T {mirror input} 1790 -60 0 0 0.2 0.2 {}
N 1770 30 1770 170 {}
C {devices/lab_pin.sym} 1770 30 0 1 {name=lMpbd sig_type=std_logic lab=pbias}
C {sg13g2_pr/npn13G2.sym} 1750 200 0 0 {name=Qpb model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1730 200 0 0 {name=lQpbb sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1770 200 0 1 {name=lQpbs sig_type=std_logic lab=vss}
T {same drain level as the switches} 1790 140 0 0 0.2 0.2 {}
N 1770 230 1770 370 {}
C {devices/lab_pin.sym} 1770 230 0 1 {name=lQpbe sig_type=std_logic lab=pbias_e}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 400 0 0 {name=Mpbn l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1730 400 0 0 {name=lMpbng sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1770 400 0 1 {name=lMpbnb sig_type=std_logic lab=vss}
T {20 uA} 1790 340 0 0 0.2 0.2 {}
N 1770 430 1770 480 {}
C {devices/lab_pin.sym} 1770 480 0 1 {name=lMpbns sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mps l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=lMpss sig_type=std_logic lab=vcc}
N 2020 -30 2020 -80 {}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lMpsg sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2020 0 0 1 {name=lMpsb sig_type=std_logic lab=vcc}
T {If, always on} 2040 -60 0 0 0.2 0.2 {}
N 2020 30 2020 170 {}
C {devices/lab_pin.sym} 2020 30 0 1 {name=lMpsd sig_type=std_logic lab=up_src}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=Mpu1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=lMpu1g sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 2020 200 0 1 {name=lMpu1b sig_type=std_logic lab=vcc}
T {to vf} 2040 140 0 0 0.2 0.2 {}
N 2020 230 2020 280 {}
C {devices/lab_pin.sym} 2020 280 0 1 {name=lMpu1d sig_type=std_logic lab=vf}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 200 0 0 {name=Mpu2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 120 0 1 {name=lMpu2s sig_type=std_logic lab=up_src}
N 2270 170 2270 120 {}
C {devices/lab_pin.sym} 2230 200 0 0 {name=lMpu2g sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 2270 200 0 1 {name=lMpu2b sig_type=std_logic lab=vcc}
T {to dump} 2290 140 0 0 0.2 0.2 {}
N 2270 230 2270 280 {}
C {devices/lab_pin.sym} 2270 280 0 1 {name=lMpu2d sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 400 0 0 {name=Mpu3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 320 0 1 {name=lMpu3s sig_type=std_logic lab=up_src}
N 2170 370 2170 320 {}
C {devices/lab_pin.sym} 2130 400 0 0 {name=lMpu3g sig_type=std_logic lab=gate_trim}
C {devices/lab_pin.sym} 2170 400 0 1 {name=lMpu3b sig_type=std_logic lab=vcc}
T {trim up: 0.4 um beside the dump's 2 um takes a sixth of If while gate_trim and gate_off are both low} 2190 340 0 0 0.2 0.2 {}
N 2170 430 2170 480 {}
C {devices/lab_pin.sym} 2170 480 0 1 {name=lMpu3d sig_type=std_logic lab=vf}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=Rvc1 w=2.0e-6 l=19.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 -80 0 1 {name=lRvc1p sig_type=std_logic lab=vcc}
N 2520 -30 2520 -80 {}
T {1.5 kohm source for the dumped currents} 2540 -30 0 0 0.2 0.2 {}
N 2520 30 2520 170 {}
C {devices/lab_pin.sym} 2520 30 0 1 {name=lRvc1m sig_type=std_logic lab=vcas}
C {sg13g2_pr/rppd.sym} 2520 200 0 0 {name=Rvc2 w=2.0e-6 l=5.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2520 230 2520 370 {}
C {devices/lab_pin.sym} 2520 230 0 1 {name=lRvc2m sig_type=std_logic lab=vclamp}
C {sg13g2_pr/rppd.sym} 2520 400 0 0 {name=Rvc3 w=2.0e-6 l=22.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2520 430 2520 480 {}
C {devices/lab_pin.sym} 2520 480 0 1 {name=lRvc3m sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2750 0 0 0 {name=Qfdp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2770 -80 0 1 {name=lQfdpc sig_type=std_logic lab=vcc}
N 2770 -30 2770 -80 {}
C {devices/lab_pin.sym} 2730 0 0 0 {name=lQfdpb sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 2770 0 0 1 {name=lQfdps sig_type=std_logic lab=vss}
N 2770 30 2770 170 {}
C {devices/lab_pin.sym} 2770 30 0 1 {name=lQfdpe sig_type=std_logic lab=dn_f_p}
C {sg13g2_pr/rppd.sym} 2770 200 0 0 {name=Rfdpt w=1.0e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {tap 0.1 V down keeps the off side 0.4 V under} 2790 170 0 0 0.2 0.2 {}
N 2770 230 2770 370 {}
C {devices/lab_pin.sym} 2770 230 0 1 {name=lRfdptm sig_type=std_logic lab=dn_f_low}
C {sg13g2_pr/rppd.sym} 2770 400 0 0 {name=Rfdp w=1.0e-6 l=15.29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2770 430 2770 570 {}
C {devices/lab_pin.sym} 2770 430 0 1 {name=lRfdpm sig_type=std_logic lab=dn_f_p_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 600 0 0 {name=Mfdp l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2730 600 0 0 {name=lMfdpg sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2770 600 0 1 {name=lMfdpb sig_type=std_logic lab=vss}
N 2770 630 2770 680 {}
C {devices/lab_pin.sym} 2770 680 0 1 {name=lMfdps sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Qfdn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 -80 0 1 {name=lQfdnc sig_type=std_logic lab=vcc}
N 3020 -30 3020 -80 {}
C {devices/lab_pin.sym} 2980 0 0 0 {name=lQfdnb sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 3020 0 0 1 {name=lQfdns sig_type=std_logic lab=vss}
N 3020 30 3020 170 {}
C {devices/lab_pin.sym} 3020 30 0 1 {name=lQfdne sig_type=std_logic lab=dn_f_n}
C {sg13g2_pr/rppd.sym} 3020 200 0 0 {name=Rfdn w=1.0e-6 l=19.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3020 230 3020 370 {}
C {devices/lab_pin.sym} 3020 230 0 1 {name=lRfdnm sig_type=std_logic lab=dn_f_n_r}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=Mfdn l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 400 0 0 {name=lMfdng sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3020 400 0 1 {name=lMfdnb sig_type=std_logic lab=vss}
N 3020 430 3020 480 {}
C {devices/lab_pin.sym} 3020 480 0 1 {name=lMfdns sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3250 200 0 0 {name=Qdd1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3270 120 0 1 {name=lQdd1c sig_type=std_logic lab=vf}
N 3270 170 3270 120 {}
C {devices/lab_pin.sym} 3230 200 0 0 {name=lQdd1b sig_type=std_logic lab=dn_f_low}
C {devices/lab_pin.sym} 3270 200 0 1 {name=lQdd1s sig_type=std_logic lab=vss}
T {dn from vf} 3290 140 0 0 0.2 0.2 {}
N 3270 230 3270 370 {}
C {devices/lab_pin.sym} 3270 230 0 1 {name=lQdd1e sig_type=std_logic lab=dd_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 400 0 0 {name=Mdd l=0.5u w=0.69u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3230 400 0 0 {name=lMddg sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3270 400 0 1 {name=lMddb sig_type=std_logic lab=vss}
T {If with the keep-alive} 3290 340 0 0 0.2 0.2 {}
N 3270 430 3270 570 {}
C {devices/lab_pin.sym} 3270 430 0 1 {name=lMdds sig_type=std_logic lab=dd_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 600 0 0 {name=Mdde l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3230 600 0 0 {name=lMddeg sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3270 600 0 1 {name=lMddeb sig_type=std_logic lab=vss}
N 3270 630 3270 680 {}
C {devices/lab_pin.sym} 3270 680 0 1 {name=lMddes sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3500 200 0 0 {name=Qdd2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3520 120 0 1 {name=lQdd2c sig_type=std_logic lab=vcas}
N 3520 170 3520 120 {}
C {devices/lab_pin.sym} 3480 200 0 0 {name=lQdd2b sig_type=std_logic lab=dn_f_n}
C {devices/lab_pin.sym} 3520 200 0 1 {name=lQdd2s sig_type=std_logic lab=vss}
T {dn from vcas} 3540 140 0 0 0.2 0.2 {}
N 3520 230 3520 280 {}
C {devices/lab_pin.sym} 3520 280 0 1 {name=lQdd2e sig_type=std_logic lab=dd_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 500 0 0 {name=Mddk l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 420 0 1 {name=lMddkd sig_type=std_logic lab=dd_t}
N 3520 470 3520 420 {}
C {devices/lab_pin.sym} 3480 500 0 0 {name=lMddkg sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3520 500 0 1 {name=lMddkb sig_type=std_logic lab=vss}
T {5 uA keeps dd_t down while disabled} 3540 440 0 0 0.2 0.2 {}
N 3520 530 3520 580 {}
C {devices/lab_pin.sym} 3520 580 0 1 {name=lMddks sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3750 200 0 0 {name=Qtd model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3770 120 0 1 {name=lQtdc sig_type=std_logic lab=vf}
N 3770 170 3770 120 {}
C {devices/lab_pin.sym} 3730 200 0 0 {name=lQtdb sig_type=std_logic lab=trim_dn_pulse}
T {at vdd for the one-shot: shares td_e with Qds} 3790 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3770 200 0 1 {name=lQtds sig_type=std_logic lab=vss}
N 3770 230 3770 370 {}
C {devices/lab_pin.sym} 3770 230 0 1 {name=lQtde sig_type=std_logic lab=td_e}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 400 0 0 {name=Mtd l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3730 400 0 0 {name=lMtdg sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3770 400 0 1 {name=lMtdb sig_type=std_logic lab=vss}
T {15 uA tail, always on} 3790 340 0 0 0.2 0.2 {}
N 3770 430 3770 480 {}
C {devices/lab_pin.sym} 3770 480 0 1 {name=lMtds sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 200 0 0 {name=Qds model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 4020 120 0 1 {name=lQdsc sig_type=std_logic lab=vdd}
N 4020 170 4020 120 {}
C {devices/lab_pin.sym} 3980 200 0 0 {name=lQdsb sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4020 200 0 1 {name=lQdss sig_type=std_logic lab=vss}
T {Nx=4 on vdd: keeps the tail while idle, and four fifths of it during a trim} 4040 140 0 0 0.2 0.2 {}
N 4020 230 4020 280 {}
C {devices/lab_pin.sym} 4020 280 0 1 {name=lQdse sig_type=std_logic lab=td_e}
C {sg13g2_pr/cap_cmim.sym} 4250 200 0 0 {name=Cf model=cap_cmim w=26.0e-6 l=26.0e-6 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 4250 120 0 1 {name=lCfp sig_type=std_logic lab=vf}
N 4250 170 4250 120 {}
T {10 pF} 4270 170 0 0 0.2 0.2 {}
N 4250 230 4250 280 {}
C {devices/lab_pin.sym} 4250 280 0 1 {name=lCfm sig_type=std_logic lab=vctl}
C {devices/capa.sym} 4450 200 0 0 {name=Cw1 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 4450 120 0 1 {name=lCw1p sig_type=std_logic lab=vf}
N 4450 170 4450 120 {}
C {devices/lab_pin.sym} 4450 230 0 1 {name=lCw1m sig_type=std_logic lab=vss}
T {vf wire} 4470 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 4650 200 0 0 {name=Cw2 value=2f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 4650 120 0 1 {name=lCw2p sig_type=std_logic lab=gate_on}
N 4650 170 4650 120 {}
C {devices/lab_pin.sym} 4650 230 0 1 {name=lCw2m sig_type=std_logic lab=vss}
T {gate wires} 4670 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 4850 200 0 0 {name=Cw3 value=2f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 4850 120 0 1 {name=lCw3p sig_type=std_logic lab=gate_off}
N 4850 170 4850 120 {}
C {devices/lab_pin.sym} 4850 230 0 1 {name=lCw3m sig_type=std_logic lab=vss}
C {devices/capa.sym} 5050 200 0 0 {name=Cw4 value=1f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 5050 120 0 1 {name=lCw4p sig_type=std_logic lab=gate_trim}
N 5050 170 5050 120 {}
C {devices/lab_pin.sym} 5050 230 0 1 {name=lCw4m sig_type=std_logic lab=vss}
T {vf preset: follower to vctl - 0.11 V while vf_preset is high, outputs steered to vdd while it is low} -20 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mprf l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 1 {name=lMprfs sig_type=std_logic lab=vcc}
N 20 1170 20 1120 {}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lMprfg sig_type=std_logic lab=pref_g}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lMprfb sig_type=std_logic lab=vcc}
T {diode, 10 uA} 40 1140 0 0 0.2 0.2 {}
N 20 1230 20 1370 {}
C {devices/lab_pin.sym} 20 1230 0 1 {name=lMprfd sig_type=std_logic lab=pref_g}
C {sg13g2_pr/rppd.sym} 20 1400 0 0 {name=Rprf w=1.0e-6 l=311e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {80 kohm keeps pref_c under 1.32 V} 40 1370 0 0 0.2 0.2 {}
N 20 1430 20 1570 {}
C {devices/lab_pin.sym} 20 1430 0 1 {name=lRprfm sig_type=std_logic lab=pref_c}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mprn l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lMprng sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1600 0 1 {name=lMprnb sig_type=std_logic lab=vss}
T {a tenth of a unit} 40 1540 0 0 0.2 0.2 {}
N 20 1630 20 1680 {}
C {devices/lab_pin.sym} 20 1680 0 1 {name=lMprns sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=Mprt l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1120 0 1 {name=lMprts sig_type=std_logic lab=vcc}
N 270 1170 270 1120 {}
C {devices/lab_pin.sym} 230 1200 0 0 {name=lMprtg sig_type=std_logic lab=pref_g}
C {devices/lab_pin.sym} 270 1200 0 1 {name=lMprtb sig_type=std_logic lab=vcc}
T {20 uA tail, always on} 290 1140 0 0 0.2 0.2 {}
N 270 1230 270 1370 {}
C {devices/lab_pin.sym} 270 1230 0 1 {name=lMprtd sig_type=std_logic lab=ts}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1400 0 0 {name=Mpra l=1u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 230 1400 0 0 {name=lMprag sig_type=std_logic lab=vsearch}
C {devices/lab_pin.sym} 270 1400 0 1 {name=lMprab sig_type=std_logic lab=ts}
T {wide for headroom, small for gate leakage} 290 1340 0 0 0.2 0.2 {}
N 270 1430 270 1570 {}
C {devices/lab_pin.sym} 270 1430 0 1 {name=lMprad sig_type=std_logic lab=da}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1600 0 0 {name=Mrca l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 230 1600 0 0 {name=lMrcag sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 270 1600 0 1 {name=lMrcab sig_type=std_logic lab=da}
T {cascode, pair vds under 1.32 V} 290 1540 0 0 0.2 0.2 {}
N 270 1630 270 1770 {}
C {devices/lab_pin.sym} 270 1630 0 1 {name=lMrcad sig_type=std_logic lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1800 0 0 {name=Mrna l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 1800 0 0 {name=lMrnag sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 270 1800 0 1 {name=lMrnab sig_type=std_logic lab=vss}
T {long units for the copies} 290 1740 0 0 0.2 0.2 {}
N 270 1830 270 1880 {}
C {devices/lab_pin.sym} 270 1880 0 1 {name=lMrnas sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=Mprb l=1u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1320 0 1 {name=lMprbs sig_type=std_logic lab=ts}
N 520 1370 520 1320 {}
C {devices/lab_pin.sym} 480 1400 0 0 {name=lMprbg sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 520 1400 0 1 {name=lMprbb sig_type=std_logic lab=ts}
T {only a gate on vf} 540 1340 0 0 0.2 0.2 {}
N 520 1430 520 1570 {}
C {devices/lab_pin.sym} 520 1430 0 1 {name=lMprbd sig_type=std_logic lab=db}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=Mrcb l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1600 0 0 {name=lMrcbg sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 520 1600 0 1 {name=lMrcbb sig_type=std_logic lab=db}
N 520 1630 520 1770 {}
C {devices/lab_pin.sym} 520 1630 0 1 {name=lMrcbd sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=Mrnb l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1800 0 0 {name=lMrnbg sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 520 1800 0 1 {name=lMrnbb sig_type=std_logic lab=vss}
N 520 1830 520 1880 {}
C {devices/lab_pin.sym} 520 1880 0 1 {name=lMrnbs sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 770 1400 0 0 {name=Rcg1 w=1.0e-6 l=66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 770 1320 0 1 {name=lRcg1p sig_type=std_logic lab=vdd}
N 770 1370 770 1320 {}
T {cascode gates at 0.72 vdd} 790 1370 0 0 0.2 0.2 {}
N 770 1430 770 1570 {}
C {devices/lab_pin.sym} 770 1430 0 1 {name=lRcg1m sig_type=std_logic lab=vcg}
C {sg13g2_pr/rppd.sym} 770 1600 0 0 {name=Rcg2 w=1.0e-6 l=167e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 770 1630 770 1680 {}
C {devices/lab_pin.sym} 770 1680 0 1 {name=lRcg2m sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1020 1400 0 0 {name=Rps1 w=1.0e-6 l=42.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 1320 0 1 {name=lRps1p sig_type=std_logic lab=vctl}
N 1020 1370 1020 1320 {}
T {11 kohm over 149 kohm, 0.11 V under vctl} 1040 1370 0 0 0.2 0.2 {}
N 1020 1430 1020 1570 {}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=lRps1m sig_type=std_logic lab=vsearch}
C {sg13g2_pr/rppd.sym} 1020 1600 0 0 {name=Rps2 w=1.0e-6 l=579e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1020 1630 1020 1680 {}
C {devices/lab_pin.sym} 1020 1680 0 1 {name=lRps2m sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1250 1400 0 0 {name=Qrk model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1270 1320 0 1 {name=lQrkc sig_type=std_logic lab=vf}
N 1270 1370 1270 1320 {}
C {devices/lab_pin.sym} 1230 1400 0 0 {name=lQrkb sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1270 1400 0 1 {name=lQrks sig_type=std_logic lab=vss}
T {sink cascode, the only sink device on vf} 1290 1340 0 0 0.2 0.2 {}
N 1270 1430 1270 1570 {}
C {devices/lab_pin.sym} 1270 1430 0 1 {name=lQrke sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1600 0 0 {name=Mrk1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 1600 0 0 {name=lMrk1g sig_type=std_logic lab=preset_on}
C {devices/lab_pin.sym} 1270 1600 0 1 {name=lMrk1b sig_type=std_logic lab=vss}
T {steers to vf} 1290 1540 0 0 0.2 0.2 {}
N 1270 1630 1270 1770 {}
C {devices/lab_pin.sym} 1270 1630 0 1 {name=lMrk1s sig_type=std_logic lab=sk}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1800 0 0 {name=Mrsk l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 1800 0 0 {name=lMrskg sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1270 1800 0 1 {name=lMrskb sig_type=std_logic lab=vss}
T {copy of the vsearch side} 1290 1740 0 0 0.2 0.2 {}
N 1270 1830 1270 1880 {}
C {devices/lab_pin.sym} 1270 1880 0 1 {name=lMrsks sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=Mrk2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1520 0 1 {name=lMrk2d sig_type=std_logic lab=vdd}
N 1520 1570 1520 1520 {}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=lMrk2g sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=lMrk2b sig_type=std_logic lab=vss}
T {steers to vdd, so the off switch sees 0.3 V} 1540 1540 0 0 0.2 0.2 {}
N 1520 1630 1520 1680 {}
C {devices/lab_pin.sym} 1520 1680 0 1 {name=lMrk2s sig_type=std_logic lab=sk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1200 0 0 {name=Mrpd l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1120 0 1 {name=lMrpds sig_type=std_logic lab=vcc}
N 1770 1170 1770 1120 {}
C {devices/lab_pin.sym} 1730 1200 0 0 {name=lMrpdg sig_type=std_logic lab=pso}
C {devices/lab_pin.sym} 1770 1200 0 1 {name=lMrpdb sig_type=std_logic lab=vcc}
T {diode} 1790 1140 0 0 0.2 0.2 {}
N 1770 1230 1770 1370 {}
C {devices/lab_pin.sym} 1770 1230 0 1 {name=lMrpdd sig_type=std_logic lab=pso}
C {sg13g2_pr/rppd.sym} 1770 1400 0 0 {name=Rrc w=1.0e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {15 kohm keeps Qrc under vce_max at fast} 1790 1370 0 0 0.2 0.2 {}
N 1770 1430 1770 1570 {}
C {devices/lab_pin.sym} 1770 1430 0 1 {name=lRrcm sig_type=std_logic lab=pr}
C {sg13g2_pr/npn13G2.sym} 1750 1600 0 0 {name=Qrc model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1730 1600 0 0 {name=lQrcb sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 1770 1600 0 1 {name=lQrcs sig_type=std_logic lab=vss}
T {cascode for the vdd-domain switches} 1790 1540 0 0 0.2 0.2 {}
N 1770 1630 1770 1770 {}
C {devices/lab_pin.sym} 1770 1630 0 1 {name=lQrce sig_type=std_logic lab=c1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1800 0 0 {name=Mrs1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1730 1800 0 0 {name=lMrs1g sig_type=std_logic lab=preset_on}
C {devices/lab_pin.sym} 1770 1800 0 1 {name=lMrs1b sig_type=std_logic lab=vss}
N 1770 1830 1770 1970 {}
C {devices/lab_pin.sym} 1770 1830 0 1 {name=lMrs1s sig_type=std_logic lab=so}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2000 0 0 {name=Mrso l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1730 2000 0 0 {name=lMrsog sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1770 2000 0 1 {name=lMrsob sig_type=std_logic lab=vss}
T {copy of the vf side} 1790 1940 0 0 0.2 0.2 {}
N 1770 2030 1770 2080 {}
C {devices/lab_pin.sym} 1770 2080 0 1 {name=lMrsos sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=Mrs2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1720 0 1 {name=lMrs2d sig_type=std_logic lab=vdd}
N 2020 1770 2020 1720 {}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=lMrs2g sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=lMrs2b sig_type=std_logic lab=vss}
T {steers to vdd} 2040 1740 0 0 0.2 0.2 {}
N 2020 1830 2020 1880 {}
C {devices/lab_pin.sym} 2020 1880 0 1 {name=lMrs2s sig_type=std_logic lab=so}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1200 0 0 {name=Mrpo l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 1120 0 1 {name=lMrpos sig_type=std_logic lab=vcc}
N 2270 1170 2270 1120 {}
C {devices/lab_pin.sym} 2230 1200 0 0 {name=lMrpog sig_type=std_logic lab=pso}
C {devices/lab_pin.sym} 2270 1200 0 1 {name=lMrpob sig_type=std_logic lab=vcc}
T {source into vf} 2290 1140 0 0 0.2 0.2 {}
N 2270 1230 2270 1280 {}
C {devices/lab_pin.sym} 2270 1280 0 1 {name=lMrpod sig_type=std_logic lab=vf}
T {trim up one-shot, three inverter delays, active while en is low} -20 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Miu1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2320 0 1 {name=lMiu1ps sig_type=std_logic lab=vdd}
N 20 2370 20 2320 {}
C {devices/lab_pin.sym} -20 2400 0 0 {name=lMiu1pg sig_type=std_logic lab=trim_up}
C {devices/lab_pin.sym} 20 2400 0 1 {name=lMiu1pb sig_type=std_logic lab=vdd}
N 20 2430 20 2570 {}
C {devices/lab_pin.sym} 20 2430 0 1 {name=lMiu1pd sig_type=std_logic lab=tu1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=Miu1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2600 0 0 {name=lMiu1ng sig_type=std_logic lab=trim_up}
C {devices/lab_pin.sym} 20 2600 0 1 {name=lMiu1nb sig_type=std_logic lab=vss}
N 20 2630 20 2680 {}
C {devices/lab_pin.sym} 20 2680 0 1 {name=lMiu1ns sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2400 0 0 {name=Miu2p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 2320 0 1 {name=lMiu2ps sig_type=std_logic lab=vdd}
N 270 2370 270 2320 {}
C {devices/lab_pin.sym} 230 2400 0 0 {name=lMiu2pg sig_type=std_logic lab=tu1}
C {devices/lab_pin.sym} 270 2400 0 1 {name=lMiu2pb sig_type=std_logic lab=vdd}
N 270 2430 270 2570 {}
C {devices/lab_pin.sym} 270 2430 0 1 {name=lMiu2pd sig_type=std_logic lab=tu2}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2600 0 0 {name=Miu2n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 2600 0 0 {name=lMiu2ng sig_type=std_logic lab=tu1}
C {devices/lab_pin.sym} 270 2600 0 1 {name=lMiu2nb sig_type=std_logic lab=vss}
N 270 2630 270 2680 {}
C {devices/lab_pin.sym} 270 2680 0 1 {name=lMiu2ns sig_type=std_logic lab=vss}
T {long for delay} 290 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2400 0 0 {name=Miu3p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2320 0 1 {name=lMiu3ps sig_type=std_logic lab=vdd}
N 520 2370 520 2320 {}
C {devices/lab_pin.sym} 480 2400 0 0 {name=lMiu3pg sig_type=std_logic lab=tu2}
C {devices/lab_pin.sym} 520 2400 0 1 {name=lMiu3pb sig_type=std_logic lab=vdd}
N 520 2430 520 2570 {}
C {devices/lab_pin.sym} 520 2430 0 1 {name=lMiu3pd sig_type=std_logic lab=tu3}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2600 0 0 {name=Miu3n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 2600 0 0 {name=lMiu3ng sig_type=std_logic lab=tu2}
C {devices/lab_pin.sym} 520 2600 0 1 {name=lMiu3nb sig_type=std_logic lab=vss}
N 520 2630 520 2680 {}
C {devices/lab_pin.sym} 520 2680 0 1 {name=lMiu3ns sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2400 0 0 {name=Miu4p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 2320 0 1 {name=lMiu4ps sig_type=std_logic lab=vdd}
N 770 2370 770 2320 {}
C {devices/lab_pin.sym} 730 2400 0 0 {name=lMiu4pg sig_type=std_logic lab=tu3}
C {devices/lab_pin.sym} 770 2400 0 1 {name=lMiu4pb sig_type=std_logic lab=vdd}
N 770 2430 770 2570 {}
C {devices/lab_pin.sym} 770 2430 0 1 {name=lMiu4pd sig_type=std_logic lab=tu4}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2600 0 0 {name=Miu4n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 730 2600 0 0 {name=lMiu4ng sig_type=std_logic lab=tu3}
C {devices/lab_pin.sym} 770 2600 0 1 {name=lMiu4nb sig_type=std_logic lab=vss}
N 770 2630 770 2680 {}
C {devices/lab_pin.sym} 770 2680 0 1 {name=lMiu4ns sig_type=std_logic lab=vss}
T {trim dn one-shot, the same length} 2280 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2400 0 0 {name=Mid1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 2320 0 1 {name=lMid1ps sig_type=std_logic lab=vdd}
N 2320 2370 2320 2320 {}
C {devices/lab_pin.sym} 2280 2400 0 0 {name=lMid1pg sig_type=std_logic lab=trim_dn}
C {devices/lab_pin.sym} 2320 2400 0 1 {name=lMid1pb sig_type=std_logic lab=vdd}
N 2320 2430 2320 2570 {}
C {devices/lab_pin.sym} 2320 2430 0 1 {name=lMid1pd sig_type=std_logic lab=td1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2600 0 0 {name=Mid1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 2600 0 0 {name=lMid1ng sig_type=std_logic lab=trim_dn}
C {devices/lab_pin.sym} 2320 2600 0 1 {name=lMid1nb sig_type=std_logic lab=vss}
N 2320 2630 2320 2680 {}
C {devices/lab_pin.sym} 2320 2680 0 1 {name=lMid1ns sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 2400 0 0 {name=Mid2p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 2320 0 1 {name=lMid2ps sig_type=std_logic lab=vdd}
N 2570 2370 2570 2320 {}
C {devices/lab_pin.sym} 2530 2400 0 0 {name=lMid2pg sig_type=std_logic lab=td1}
C {devices/lab_pin.sym} 2570 2400 0 1 {name=lMid2pb sig_type=std_logic lab=vdd}
N 2570 2430 2570 2570 {}
C {devices/lab_pin.sym} 2570 2430 0 1 {name=lMid2pd sig_type=std_logic lab=td2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 2600 0 0 {name=Mid2n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2530 2600 0 0 {name=lMid2ng sig_type=std_logic lab=td1}
C {devices/lab_pin.sym} 2570 2600 0 1 {name=lMid2nb sig_type=std_logic lab=vss}
N 2570 2630 2570 2680 {}
C {devices/lab_pin.sym} 2570 2680 0 1 {name=lMid2ns sig_type=std_logic lab=vss}
T {l 0.2u sets the width} 2590 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2400 0 0 {name=Mid3p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2320 0 1 {name=lMid3ps sig_type=std_logic lab=vdd}
N 2820 2370 2820 2320 {}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=lMid3pg sig_type=std_logic lab=td2}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=lMid3pb sig_type=std_logic lab=vdd}
N 2820 2430 2820 2570 {}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=lMid3pd sig_type=std_logic lab=td3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2600 0 0 {name=Mid3n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 2600 0 0 {name=lMid3ng sig_type=std_logic lab=td2}
C {devices/lab_pin.sym} 2820 2600 0 1 {name=lMid3nb sig_type=std_logic lab=vss}
N 2820 2630 2820 2680 {}
C {devices/lab_pin.sym} 2820 2680 0 1 {name=lMid3ns sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 2400 0 0 {name=Mid4p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3070 2320 0 1 {name=lMid4ps sig_type=std_logic lab=vdd}
N 3070 2370 3070 2320 {}
C {devices/lab_pin.sym} 3030 2400 0 0 {name=lMid4pg sig_type=std_logic lab=td3}
C {devices/lab_pin.sym} 3070 2400 0 1 {name=lMid4pb sig_type=std_logic lab=vdd}
N 3070 2430 3070 2570 {}
C {devices/lab_pin.sym} 3070 2430 0 1 {name=lMid4pd sig_type=std_logic lab=td4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 2600 0 0 {name=Mid4n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3030 2600 0 0 {name=lMid4ng sig_type=std_logic lab=td3}
C {devices/lab_pin.sym} 3070 2600 0 1 {name=lMid4nb sig_type=std_logic lab=vss}
N 3070 2630 3070 2680 {}
C {devices/lab_pin.sym} 3070 2680 0 1 {name=lMid4ns sig_type=std_logic lab=vss}
T {preset buffer} 4080 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 2400 0 0 {name=Mpr1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 2320 0 1 {name=lMpr1ps sig_type=std_logic lab=vdd}
N 4120 2370 4120 2320 {}
C {devices/lab_pin.sym} 4080 2400 0 0 {name=lMpr1pg sig_type=std_logic lab=vf_preset}
C {devices/lab_pin.sym} 4120 2400 0 1 {name=lMpr1pb sig_type=std_logic lab=vdd}
N 4120 2430 4120 2570 {}
C {devices/lab_pin.sym} 4120 2430 0 1 {name=lMpr1pd sig_type=std_logic lab=preset_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 2600 0 0 {name=Mpr1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4080 2600 0 0 {name=lMpr1ng sig_type=std_logic lab=vf_preset}
C {devices/lab_pin.sym} 4120 2600 0 1 {name=lMpr1nb sig_type=std_logic lab=vss}
N 4120 2630 4120 2680 {}
C {devices/lab_pin.sym} 4120 2680 0 1 {name=lMpr1ns sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4350 2400 0 0 {name=Mpr2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4370 2320 0 1 {name=lMpr2ps sig_type=std_logic lab=vdd}
N 4370 2370 4370 2320 {}
C {devices/lab_pin.sym} 4330 2400 0 0 {name=lMpr2pg sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 4370 2400 0 1 {name=lMpr2pb sig_type=std_logic lab=vdd}
N 4370 2430 4370 2570 {}
C {devices/lab_pin.sym} 4370 2430 0 1 {name=lMpr2pd sig_type=std_logic lab=preset_on}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 2600 0 0 {name=Mpr2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4330 2600 0 0 {name=lMpr2ng sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 4370 2600 0 1 {name=lMpr2nb sig_type=std_logic lab=vss}
N 4370 2630 4370 2680 {}
C {devices/lab_pin.sym} 4370 2680 0 1 {name=lMpr2ns sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=Mnup1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2320 0 1 {name=lMnup1s sig_type=std_logic lab=vdd}
N 1020 2370 1020 2320 {}
C {devices/lab_pin.sym} 980 2400 0 0 {name=lMnup1g sig_type=std_logic lab=tu1}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=lMnup1b sig_type=std_logic lab=vdd}
T {nor of tu1, tu4 and en; wide pull-ups drive the switch gate to vdd} 1040 2340 0 0 0.2 0.2 {}
N 1020 2430 1020 2570 {}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=lMnup1d sig_type=std_logic lab=nu_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2600 0 0 {name=Mnup2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2600 0 0 {name=lMnup2g sig_type=std_logic lab=tu4}
C {devices/lab_pin.sym} 1020 2600 0 1 {name=lMnup2b sig_type=std_logic lab=vdd}
N 1020 2630 1020 2770 {}
C {devices/lab_pin.sym} 1020 2630 0 1 {name=lMnup2d sig_type=std_logic lab=nu_s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2800 0 0 {name=Mnup3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2800 0 0 {name=lMnup3g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 2800 0 1 {name=lMnup3b sig_type=std_logic lab=vdd}
N 1020 2830 1020 2970 {}
C {devices/lab_pin.sym} 1020 2830 0 1 {name=lMnup3d sig_type=std_logic lab=trim_up_pulse}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3000 0 0 {name=Mnun1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 3000 0 0 {name=lMnun1g sig_type=std_logic lab=tu1}
C {devices/lab_pin.sym} 1020 3000 0 1 {name=lMnun1b sig_type=std_logic lab=vss}
N 1020 3030 1020 3080 {}
C {devices/lab_pin.sym} 1020 3080 0 1 {name=lMnun1s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 3000 0 0 {name=Mnun2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 2920 0 1 {name=lMnun2d sig_type=std_logic lab=trim_up_pulse}
N 1270 2970 1270 2920 {}
C {devices/lab_pin.sym} 1230 3000 0 0 {name=lMnun2g sig_type=std_logic lab=tu4}
C {devices/lab_pin.sym} 1270 3000 0 1 {name=lMnun2b sig_type=std_logic lab=vss}
N 1270 3030 1270 3080 {}
C {devices/lab_pin.sym} 1270 3080 0 1 {name=lMnun2s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3000 0 0 {name=Mnun3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2920 0 1 {name=lMnun3d sig_type=std_logic lab=trim_up_pulse}
N 1520 2970 1520 2920 {}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=lMnun3g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 3000 0 1 {name=lMnun3b sig_type=std_logic lab=vss}
N 1520 3030 1520 3080 {}
C {devices/lab_pin.sym} 1520 3080 0 1 {name=lMnun3s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 2400 0 0 {name=Mnhp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 2320 0 1 {name=lMnhp1s sig_type=std_logic lab=vdd}
N 1770 2370 1770 2320 {}
C {devices/lab_pin.sym} 1730 2400 0 0 {name=lMnhp1g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1770 2400 0 1 {name=lMnhp1b sig_type=std_logic lab=vdd}
T {hold_sel: dump while disabled, trims included} 1790 2340 0 0 0.2 0.2 {}
N 1770 2430 1770 2570 {}
N 1770 2570 1770 2630 {}
N 1770 2630 1770 2770 {}
C {devices/lab_pin.sym} 1770 2630 0 1 {name=lMnhp2d sig_type=std_logic lab=hold_sel}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2800 0 0 {name=Mnhn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1730 2800 0 0 {name=lMnhn1g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1770 2800 0 1 {name=lMnhn1b sig_type=std_logic lab=vss}
N 1770 2830 1770 2880 {}
C {devices/lab_pin.sym} 1770 2880 0 1 {name=lMnhn1s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2400 0 0 {name=Mndp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 2320 0 1 {name=lMndp1s sig_type=std_logic lab=vdd}
N 3320 2370 3320 2320 {}
C {devices/lab_pin.sym} 3280 2400 0 0 {name=lMndp1g sig_type=std_logic lab=td1}
C {devices/lab_pin.sym} 3320 2400 0 1 {name=lMndp1b sig_type=std_logic lab=vdd}
T {nor of td1, td4 and en} 3340 2340 0 0 0.2 0.2 {}
N 3320 2430 3320 2570 {}
C {devices/lab_pin.sym} 3320 2430 0 1 {name=lMndp1d sig_type=std_logic lab=nd_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2600 0 0 {name=Mndp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 2600 0 0 {name=lMndp2g sig_type=std_logic lab=td4}
C {devices/lab_pin.sym} 3320 2600 0 1 {name=lMndp2b sig_type=std_logic lab=vdd}
N 3320 2630 3320 2770 {}
C {devices/lab_pin.sym} 3320 2630 0 1 {name=lMndp2d sig_type=std_logic lab=nd_s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2800 0 0 {name=Mndp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 2800 0 0 {name=lMndp3g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3320 2800 0 1 {name=lMndp3b sig_type=std_logic lab=vdd}
N 3320 2830 3320 2970 {}
C {devices/lab_pin.sym} 3320 2830 0 1 {name=lMndp3d sig_type=std_logic lab=trim_dn_pulse}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 3000 0 0 {name=Mndn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3280 3000 0 0 {name=lMndn1g sig_type=std_logic lab=td1}
C {devices/lab_pin.sym} 3320 3000 0 1 {name=lMndn1b sig_type=std_logic lab=vss}
N 3320 3030 3320 3080 {}
C {devices/lab_pin.sym} 3320 3080 0 1 {name=lMndn1s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 3000 0 0 {name=Mndn2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3570 2920 0 1 {name=lMndn2d sig_type=std_logic lab=trim_dn_pulse}
N 3570 2970 3570 2920 {}
C {devices/lab_pin.sym} 3530 3000 0 0 {name=lMndn2g sig_type=std_logic lab=td4}
C {devices/lab_pin.sym} 3570 3000 0 1 {name=lMndn2b sig_type=std_logic lab=vss}
N 3570 3030 3570 3080 {}
C {devices/lab_pin.sym} 3570 3080 0 1 {name=lMndn2s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 3000 0 0 {name=Mndn3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 2920 0 1 {name=lMndn3d sig_type=std_logic lab=trim_dn_pulse}
N 3820 2970 3820 2920 {}
C {devices/lab_pin.sym} 3780 3000 0 0 {name=lMndn3g sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3820 3000 0 1 {name=lMndn3b sig_type=std_logic lab=vss}
N 3820 3030 3820 3080 {}
C {devices/lab_pin.sym} 3820 3080 0 1 {name=lMndn3s sig_type=std_logic lab=vss}
