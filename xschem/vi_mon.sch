v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=vi}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=vctl}
C {devices/opin.sym} -600 -520 0 0 {name=p3 lab=vi_low}
C {devices/opin.sym} -600 -480 0 0 {name=p4 lab=vi_high}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -600 -400 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -600 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -320 0 0 {name=p8 lab=vss}
T {tail reference} -40 -460 0 0 0.3 0.3 {}
T {vi against vctl, 18 kohm between the sources} 280 -460 0 0 0.3 0.3 {}
T {branch currents into vdd, compared 1.5 to 1} 1080 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=1u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=ref_g}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l2 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l3 sig_type=std_logic lab=vcc}
N 20 -330 20 -380 {lab=vcc}
N 20 -270 20 -190 {lab=ref_g}
T {diode, 50 uA, five tail units} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -160 0 0 {name=R1 w=1e-6 l=62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {16 kohm keeps ref_c under 1.32 V} 40 -190 0 0 0.2 0.2 {}
N 20 -130 20 -30 {lab=ref_c}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l5 sig_type=std_logic lab=vss}
T {one finger of the bias unit, so it tracks nbias} 40 -40 0 0 0.2 0.2 {}
N 20 30 20 80 {lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l7 sig_type=std_logic lab=ref_g}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l9 sig_type=std_logic lab=vcc}
N 320 -330 320 -380 {lab=vcc}
T {10 uA, a fifth of M1} 340 -360 0 0 0.2 0.2 {}
N 320 -270 320 -200 {lab=s1}
N 320 -200 320 -130 {lab=s1}
N 320 -200 500 -200 {lab=s1}
C {sg13g2_pr/rppd.sym} 500 -170 0 0 {name=R2 w=1e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets the thresholds at vctl +/- 0.1 V} 520 -190 0 0 0.2 0.2 {}
N 500 -140 720 -140 {lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M5 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l10 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l11 sig_type=std_logic lab=s1}
T {wide, near threshold for headroom; gate only on vi} 340 -60 0 0 0.2 0.2 {}
N 320 -70 320 70 {lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 100 0 1 {name=l13 sig_type=std_logic lab=d1}
T {cascode, pair vds under 1.32 V} 340 60 0 0 0.2 0.2 {}
N 320 130 320 270 {lab=q1}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 320 300 0 1 {name=l15 sig_type=std_logic lab=vss}
T {diode lifts the cascode drain} 340 260 0 0 0.2 0.2 {}
N 320 330 320 470 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M9 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l16 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 500 0 1 {name=l17 sig_type=std_logic lab=vss}
T {long units for the copies} 340 460 0 0 0.2 0.2 {}
N 320 530 320 580 {lab=vss}
C {devices/lab_pin.sym} 320 580 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l19 sig_type=std_logic lab=ref_g}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l20 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l21 sig_type=std_logic lab=vcc}
N 720 -330 720 -380 {lab=vcc}
T {10 uA tail} 740 -360 0 0 0.2 0.2 {}
N 720 -270 720 -140 {lab=s2}
N 720 -140 720 -130 {lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M6 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l22 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l23 sig_type=std_logic lab=s2}
T {matches M5} 740 -60 0 0 0.2 0.2 {}
N 720 -70 720 70 {lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 100 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 100 0 1 {name=l25 sig_type=std_logic lab=d2}
N 720 130 720 270 {lab=q2}
C {sg13g2_pr/npn13G2.sym} 700 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 680 300 0 0 {name=l26 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 720 300 0 1 {name=l27 sig_type=std_logic lab=vss}
N 720 330 720 470 {lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=M10 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 500 0 0 {name=l28 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 720 500 0 1 {name=l29 sig_type=std_logic lab=vss}
N 720 530 720 580 {lab=vss}
C {devices/lab_pin.sym} 720 580 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l31 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 1120 70 1120 20 {lab=vdd}
T {diode} 1140 40 0 0 0.2 0.2 {}
N 1120 130 1120 470 {lab=p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=M12 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l34 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l35 sig_type=std_logic lab=vss}
T {1 x i1} 1140 460 0 0 0.2 0.2 {}
N 1120 530 1120 580 {lab=vss}
C {devices/lab_pin.sym} 1120 580 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l37 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1320 70 1320 20 {lab=vdd}
T {sources i1} 1340 40 0 0 0.2 0.2 {}
N 1320 130 1320 200 {lab=al}
N 1320 200 1320 470 {lab=al}
N 1320 200 1420 200 {lab=al}
N 1420 200 1520 200 {lab=al}
N 1420 200 1420 270 {lab=al}
N 1520 200 1520 270 {lab=al}
C {devices/capa.sym} 1420 300 0 0 {name=C1 value=2f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire} 1380 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M14 l=2u w=1u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l41 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l42 sig_type=std_logic lab=vss}
T {sinks 1.5 x i2} 1340 460 0 0 0.2 0.2 {}
N 1320 530 1320 580 {lab=vss}
C {devices/lab_pin.sym} 1320 580 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l44 sig_type=std_logic lab=low_b}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l45 sig_type=std_logic lab=vss}
T {hysteresis, off once vi_low is set} 1540 260 0 0 0.2 0.2 {}
N 1520 330 1520 470 {lab=al_h}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M16 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l46 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l47 sig_type=std_logic lab=vss}
T {one unit, about 5 mV} 1540 460 0 0 0.2 0.2 {}
N 1520 530 1520 580 {lab=vss}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l49 sig_type=std_logic lab=al}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 20 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 1720 70 1720 20 {lab=vdd}
N 1720 130 1720 470 {lab=low_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l52 sig_type=std_logic lab=al}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l53 sig_type=std_logic lab=vss}
N 1720 530 1720 580 {lab=vss}
C {devices/lab_pin.sym} 1720 580 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l55 sig_type=std_logic lab=low_b}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 20 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 1920 70 1920 20 {lab=vdd}
N 1920 130 1920 470 {lab=vi_low}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l58 sig_type=std_logic lab=vi_low}
T {output} 1940 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 500 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l59 sig_type=std_logic lab=low_b}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l60 sig_type=std_logic lab=vss}
N 1920 530 1920 580 {lab=vss}
C {devices/lab_pin.sym} 1920 580 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=M21 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l62 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 20 0 1 {name=l64 sig_type=std_logic lab=vdd}
N 2320 70 2320 20 {lab=vdd}
T {diode} 2340 40 0 0 0.2 0.2 {}
N 2320 130 2320 470 {lab=p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 0 {name=M22 l=2u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l65 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l66 sig_type=std_logic lab=vss}
T {1 x i2} 2340 460 0 0 0.2 0.2 {}
N 2320 530 2320 580 {lab=vss}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 100 0 0 {name=M23 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l68 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 20 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 2520 70 2520 20 {lab=vdd}
T {sources i2} 2540 40 0 0 0.2 0.2 {}
N 2520 130 2520 200 {lab=ah}
N 2520 200 2520 470 {lab=ah}
N 2520 200 2620 200 {lab=ah}
N 2620 200 2720 200 {lab=ah}
N 2620 200 2620 270 {lab=ah}
N 2720 200 2720 270 {lab=ah}
C {devices/capa.sym} 2620 300 0 0 {name=C2 value=2f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l71 sig_type=std_logic lab=vss}
T {wire} 2580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 500 0 0 {name=M24 l=2u w=1u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l72 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l73 sig_type=std_logic lab=vss}
T {sinks 1.5 x i1} 2540 460 0 0 0.2 0.2 {}
N 2520 530 2520 580 {lab=vss}
C {devices/lab_pin.sym} 2520 580 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l75 sig_type=std_logic lab=high_b}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l76 sig_type=std_logic lab=vss}
T {hysteresis, off once vi_high is set} 2740 260 0 0 0.2 0.2 {}
N 2720 330 2720 470 {lab=ah_h}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=M26 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l77 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l78 sig_type=std_logic lab=vss}
T {one unit, about 5 mV} 2740 460 0 0 0.2 0.2 {}
N 2720 530 2720 580 {lab=vss}
C {devices/lab_pin.sym} 2720 580 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 100 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l80 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} 2920 100 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 20 0 1 {name=l82 sig_type=std_logic lab=vdd}
N 2920 70 2920 20 {lab=vdd}
N 2920 130 2920 470 {lab=high_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 500 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 500 0 0 {name=l83 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} 2920 500 0 1 {name=l84 sig_type=std_logic lab=vss}
N 2920 530 2920 580 {lab=vss}
C {devices/lab_pin.sym} 2920 580 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 100 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 100 0 0 {name=l86 sig_type=std_logic lab=high_b}
C {devices/lab_pin.sym} 3120 100 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 20 0 1 {name=l88 sig_type=std_logic lab=vdd}
N 3120 70 3120 20 {lab=vdd}
N 3120 130 3120 470 {lab=vi_high}
C {devices/lab_pin.sym} 3120 300 0 1 {name=l89 sig_type=std_logic lab=vi_high}
T {output} 3140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 500 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 500 0 0 {name=l90 sig_type=std_logic lab=high_b}
C {devices/lab_pin.sym} 3120 500 0 1 {name=l91 sig_type=std_logic lab=vss}
N 3120 530 3120 580 {lab=vss}
C {devices/lab_pin.sym} 3120 580 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l93 sig_type=std_logic lab=ref_g}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l94 sig_type=std_logic lab=ref_c}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l95 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l96 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 320 70 0 1 {name=l97 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 720 70 0 1 {name=l98 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 320 270 0 1 {name=l99 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 720 270 0 1 {name=l100 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 320 470 0 1 {name=l101 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 470 0 1 {name=l102 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l103 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l104 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l105 sig_type=std_logic lab=al}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l106 sig_type=std_logic lab=ah}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l107 sig_type=std_logic lab=al_h}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l108 sig_type=std_logic lab=ah_h}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l109 sig_type=std_logic lab=low_b}
C {devices/lab_pin.sym} 2920 470 0 1 {name=l110 sig_type=std_logic lab=high_b}
