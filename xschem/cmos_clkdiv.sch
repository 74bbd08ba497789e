v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p0 lab=clk}
C {devices/opin.sym} -400 -560 0 0 {name=p1 lab=clk_word}
C {devices/opin.sym} -400 -520 0 0 {name=p2 lab=clk_logic}
C {devices/iopin.sym} -400 -480 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p4 lab=vss}
T {clk_word is clk / 8 and clk_logic is clk / 16, both rising together} -400 -680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -40 -300 4060 -300 {lab=vdd}
C {devices/lab_pin.sym} -40 300 0 0 {name=l2 sig_type=std_logic lab=vss}
N -40 300 4060 300 {lab=vss}
T {clock buffer} 60 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=clk}
N -40 0 40 0 {lab=clk}
N 40 -120 40 120 {lab=clk}
N 40 -120 80 -120 {lab=clk}
N 40 120 80 120 {lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -300 120 -150 {lab=vdd}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 120 -90 120 90 {lab=clk_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 1 {name=l5 sig_type=std_logic lab=vss}
N 120 150 120 300 {lab=vss}
N 120 0 240 0 {lab=clk_n}
C {devices/lab_wire.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=clk_n}
N 240 -120 240 120 {lab=clk_n}
N 240 -120 280 -120 {lab=clk_n}
N 240 120 280 120 {lab=clk_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -300 320 -150 {lab=vdd}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 320 -90 320 90 {lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l8 sig_type=std_logic lab=vss}
N 320 150 320 300 {lab=vss}
N 320 0 400 0 {lab=ck}
C {devices/lab_pin.sym} 400 0 0 1 {name=l9 sig_type=std_logic lab=ck}
T {johnson counter, divide by 8. stage 3 at 0.8u puts the word edge mid-bit in cmos_demux8} 500 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=an}
N 500 0 540 0 {lab=an}
C {devices/lab_pin.sym} 540 20 0 0 {name=l11 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_clock.sym} 600 10 0 0 {name=xa}
N 600 -60 600 -300 {lab=vdd}
N 600 80 600 300 {lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=a_n}
N 660 20 720 20 {lab=a}
C {devices/lab_pin.sym} 720 20 0 1 {name=l13 sig_type=std_logic lab=a}
T {b = a (c + not d) breaks the stray cycle} 840 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 860 -120 0 0 {name=l14 sig_type=std_logic lab=a}
N 860 -120 880 -120 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -300 920 -150 {lab=vdd}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 920 -90 920 70 {lab=bd_n}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l16 sig_type=std_logic lab=c}
N 1000 -200 1020 -200 {lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060 -300 1060 -230 {lab=vdd}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1060 -170 1060 -150 {lab=bd_n_m}
C {devices/lab_wire.sym} 1060 -160 3 0 {name=l18 sig_type=std_logic lab=bd_n_m}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l19 sig_type=std_logic lab=d_n}
N 1000 -120 1020 -120 {lab=d_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -120 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -120 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1060 -90 1060 70 {lab=bd_n}
N 920 0 1060 0 {lab=bd_n}
C {devices/lab_wire.sym} 990 0 0 0 {name=l21 sig_type=std_logic lab=bd_n}
C {devices/lab_pin.sym} 860 100 0 0 {name=l22 sig_type=std_logic lab=c}
N 860 100 880 100 {lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l24 sig_type=std_logic lab=d_n}
N 1000 100 1020 100 {lab=d_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l25 sig_type=std_logic lab=vss}
N 920 130 920 150 {lab=bd_n_n}
N 920 150 1060 150 {lab=bd_n_n}
N 1060 130 1060 170 {lab=bd_n_n}
C {devices/lab_wire.sym} 990 150 0 0 {name=l26 sig_type=std_logic lab=bd_n_n}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l27 sig_type=std_logic lab=a}
N 1000 200 1020 200 {lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1060 230 1060 300 {lab=vss}
N 1060 0 1140 0 {lab=bd_n}
N 1140 -120 1140 120 {lab=bd_n}
N 1140 -120 1180 -120 {lab=bd_n}
N 1140 120 1180 120 {lab=bd_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -120 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -300 1220 -150 {lab=vdd}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 1220 -90 1220 90 {lab=bd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1220 150 1220 300 {lab=vss}
N 1220 0 1340 0 {lab=bd}
C {devices/lab_wire.sym} 1280 0 0 0 {name=l31 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l32 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_count.sym} 1400 10 0 0 {name=xb}
N 1400 -60 1400 -300 {lab=vdd}
N 1400 80 1400 300 {lab=vss}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l33 sig_type=std_logic lab=b_n}
N 1460 20 1525 20 {lab=b}
C {devices/lab_wire.sym} 1490 20 0 0 {name=l34 sig_type=std_logic lab=b}
N 1525 20 1525 0 {lab=b}
N 1525 0 1590 0 {lab=b}
C {devices/lab_pin.sym} 1590 20 0 0 {name=l35 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_count.sym} 1650 10 0 0 {name=xc}
N 1650 -60 1650 -300 {lab=vdd}
N 1650 80 1650 300 {lab=vss}
C {devices/lab_pin.sym} 1710 0 0 1 {name=l36 sig_type=std_logic lab=c_n}
N 1710 20 1775 20 {lab=c}
C {devices/lab_wire.sym} 1740 20 0 0 {name=l37 sig_type=std_logic lab=c}
N 1775 20 1775 0 {lab=c}
N 1775 0 1840 0 {lab=c}
C {devices/lab_pin.sym} 1840 20 0 0 {name=l38 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_count.sym} 1900 10 0 0 {name=xd}
N 1900 -60 1900 -300 {lab=vdd}
N 1900 80 1900 300 {lab=vss}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l39 sig_type=std_logic lab=d_n}
N 1960 20 2040 20 {lab=d}
C {devices/lab_wire.sym} 2000 20 0 0 {name=l40 sig_type=std_logic lab=d}
N 2040 -120 2040 120 {lab=d}
N 2040 -120 2080 -120 {lab=d}
N 2040 120 2080 120 {lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -120 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 -300 2120 -150 {lab=vdd}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 2120 -90 2120 90 {lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l42 sig_type=std_logic lab=vss}
N 2120 150 2120 300 {lab=vss}
N 2120 0 2180 0 {lab=an}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l43 sig_type=std_logic lab=an}
T {hold_n is high only at abcd = 0000} 2260 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 -200 0 0 {name=l44 sig_type=std_logic lab=a}
N 2260 -200 2280 -200 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2320 -300 2320 -230 {lab=vdd}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 2320 -170 2320 -150 {lab=hold_n_m}
C {devices/lab_wire.sym} 2320 -160 3 0 {name=l46 sig_type=std_logic lab=hold_n_m}
C {devices/lab_pin.sym} 2260 -120 0 0 {name=l47 sig_type=std_logic lab=d}
N 2260 -120 2280 -120 {lab=d}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -120 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 2320 -90 2320 90 {lab=hold_n}
C {devices/lab_pin.sym} 2260 120 0 0 {name=l49 sig_type=std_logic lab=a}
N 2260 120 2280 120 {lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 120 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l50 sig_type=std_logic lab=vss}
N 2320 150 2320 300 {lab=vss}
N 2320 40 2460 40 {lab=hold_n}
N 2460 40 2460 90 {lab=hold_n}
C {devices/lab_pin.sym} 2400 120 0 0 {name=l51 sig_type=std_logic lab=d}
N 2400 120 2420 120 {lab=d}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 120 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 120 0 1 {name=l52 sig_type=std_logic lab=vss}
N 2460 150 2460 300 {lab=vss}
N 2320 0 2540 0 {lab=hold_n}
C {devices/lab_wire.sym} 2440 0 0 0 {name=l53 sig_type=std_logic lab=hold_n}
N 2540 -120 2540 120 {lab=hold_n}
N 2540 -120 2580 -120 {lab=hold_n}
N 2540 120 2580 120 {lab=hold_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -120 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2620 -300 2620 -150 {lab=vdd}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 2620 -90 2620 90 {lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 120 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 120 0 1 {name=l55 sig_type=std_logic lab=vss}
N 2620 150 2620 300 {lab=vss}
N 2620 0 2680 0 {lab=hold}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l56 sig_type=std_logic lab=hold}
T {f_b rather than f_n, so the toggle loop outlasts the stage 2 discharge} 2740 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l57 sig_type=std_logic lab=f}
N 2740 0 2790 0 {lab=f}
N 2790 -120 2790 120 {lab=f}
N 2790 -120 2830 -120 {lab=f}
N 2790 120 2830 120 {lab=f}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -120 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2870 -300 2870 -150 {lab=vdd}
C {devices/lab_pin.sym} 2870 -120 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 2870 -90 2870 90 {lab=f_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 120 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2870 120 0 1 {name=l59 sig_type=std_logic lab=vss}
N 2870 150 2870 300 {lab=vss}
N 2870 0 2930 0 {lab=f_b}
C {devices/lab_pin.sym} 2930 0 0 1 {name=l60 sig_type=std_logic lab=f_b}
T {f holds unless abcd = 0000} 3100 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3060 0 0 0 {name=l61 sig_type=std_logic lab=f}
N 3060 0 3100 0 {lab=f}
N 3100 -160 3100 160 {lab=f}
N 3100 -160 3220 -160 {lab=f}
N 3220 -160 3220 -120 {lab=f}
N 3100 160 3220 160 {lab=f}
N 3220 160 3220 120 {lab=f}
C {devices/lab_pin.sym} 3160 -90 0 0 {name=l62 sig_type=std_logic lab=hold_n}
N 3160 -90 3180 -90 {lab=hold_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -90 0 0 {name=M23 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -90 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 3220 -60 3220 60 {lab=fd}
C {devices/lab_wire.sym} 3220 30 3 0 {name=l64 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 3160 90 0 0 {name=l65 sig_type=std_logic lab=hold}
N 3160 90 3180 90 {lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 90 0 0 {name=M24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 90 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l67 sig_type=std_logic lab=f_b}
N 3260 0 3300 0 {lab=f_b}
N 3300 -160 3300 160 {lab=f_b}
N 3300 -160 3420 -160 {lab=f_b}
N 3420 -160 3420 -120 {lab=f_b}
N 3300 160 3420 160 {lab=f_b}
N 3420 160 3420 120 {lab=f_b}
C {devices/lab_pin.sym} 3360 -90 0 0 {name=l68 sig_type=std_logic lab=hold}
N 3360 -90 3380 -90 {lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -90 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -90 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 3420 -60 3420 60 {lab=fd}
C {devices/lab_pin.sym} 3360 90 0 0 {name=l70 sig_type=std_logic lab=hold_n}
N 3360 90 3380 90 {lab=hold_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 90 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 90 0 1 {name=l71 sig_type=std_logic lab=vss}
N 3420 0 3500 0 {lab=fd}
C {devices/lab_wire.sym} 3460 0 0 0 {name=l72 sig_type=std_logic lab=fd}
T {toggle, divide by 16} 3500 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3500 20 0 0 {name=l73 sig_type=std_logic lab=ck}
C {xschem/cmos_tspc_clock.sym} 3560 10 0 0 {name=xf}
N 3560 -60 3560 -300 {lab=vdd}
N 3560 80 3560 300 {lab=vss}
C {devices/lab_pin.sym} 3620 20 0 1 {name=l74 sig_type=std_logic lab=f}
T {drivers scaled to their loads} 3740 -260 0 0 0.2 0.2 {}
N 3620 0 3740 0 {lab=f_n}
C {devices/lab_wire.sym} 3680 0 0 0 {name=l75 sig_type=std_logic lab=f_n}
N 3740 -120 3740 120 {lab=f_n}
N 3740 -120 3780 -120 {lab=f_n}
N 3740 120 3780 120 {lab=f_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -120 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3820 -300 3820 -150 {lab=vdd}
C {devices/lab_pin.sym} 3820 -120 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 3820 -90 3820 90 {lab=clk_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 120 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 120 0 1 {name=l77 sig_type=std_logic lab=vss}
N 3820 150 3820 300 {lab=vss}
N 3820 0 3880 0 {lab=clk_logic}
C {devices/lab_pin.sym} 3880 0 0 1 {name=l78 sig_type=std_logic lab=clk_logic}
C {devices/lab_pin.sym} 3940 0 0 0 {name=l79 sig_type=std_logic lab=a_n}
N 3940 0 3980 0 {lab=a_n}
N 3980 -120 3980 120 {lab=a_n}
N 3980 -120 4020 -120 {lab=a_n}
N 3980 120 4020 120 {lab=a_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 -120 0 0 {name=M29 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4060 -300 4060 -150 {lab=vdd}
C {devices/lab_pin.sym} 4060 -120 0 1 {name=l80 sig_type=std_logic lab=vdd}
N 4060 -90 4060 90 {lab=clk_word}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 120 0 0 {name=M30 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4060 120 0 1 {name=l81 sig_type=std_logic lab=vss}
N 4060 150 4060 300 {lab=vss}
N 4060 0 4120 0 {lab=clk_word}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l82 sig_type=std_logic lab=clk_word}
