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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {clock buffer} -20 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 260 30 0 1 {name=l11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 260 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 70 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 100 0 0 {name=l14 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 260 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l17 sig_type=std_logic lab=fa_a}
C {devices/lab_pin.sym} 460 0 0 0 {name=l18 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 500 30 0 1 {name=l19 sig_type=std_logic lab=fa_x}
C {devices/lab_pin.sym} 500 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l22 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l23 sig_type=std_logic lab=fa_a}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l25 sig_type=std_logic lab=fa_x}
C {devices/lab_pin.sym} 460 100 0 0 {name=l26 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 500 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -100 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l31 sig_type=std_logic lab=fa_y}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l33 sig_type=std_logic lab=fa_y}
C {devices/lab_pin.sym} 600 0 0 0 {name=l34 sig_type=std_logic lab=fa_x}
C {devices/lab_pin.sym} 640 30 0 1 {name=l35 sig_type=std_logic lab=fa_b}
C {devices/lab_pin.sym} 640 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 1 {name=l37 sig_type=std_logic lab=fa_b}
C {devices/lab_pin.sym} 600 100 0 0 {name=l38 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 640 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l42 sig_type=std_logic lab=fa_y}
C {devices/lab_pin.sym} 780 -70 0 1 {name=l43 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l45 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 740 0 0 0 {name=l46 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 780 30 0 1 {name=l47 sig_type=std_logic lab=fa_c}
C {devices/lab_pin.sym} 780 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 70 0 1 {name=l49 sig_type=std_logic lab=fa_c}
C {devices/lab_pin.sym} 740 100 0 0 {name=l50 sig_type=std_logic lab=fa_y}
C {devices/lab_pin.sym} 780 130 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {johnson counter, divide by 8. stage 3 at 0.8u puts the word edge mid-bit in cmos_demux8} 460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l54 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l55 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l57 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 980 100 0 0 {name=l58 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l60 sig_type=std_logic lab=vss}
T {b = a (c + not d) breaks the stray cycle} 1220 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l62 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l63 sig_type=std_logic lab=bd_n}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -100 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -100 0 0 {name=l66 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l67 sig_type=std_logic lab=bd_n_m}
C {devices/lab_pin.sym} 1400 -100 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 0 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l69 sig_type=std_logic lab=bd_n_m}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l70 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l71 sig_type=std_logic lab=bd_n}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l73 sig_type=std_logic lab=bd_n}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l74 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l75 sig_type=std_logic lab=bd_n_n}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l77 sig_type=std_logic lab=bd_n}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l78 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l79 sig_type=std_logic lab=bd_n_n}
C {devices/lab_pin.sym} 1400 100 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l81 sig_type=std_logic lab=bd_n_n}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l82 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 200 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 0 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l86 sig_type=std_logic lab=bd_n}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l87 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 100 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 70 0 1 {name=l89 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1600 100 0 0 {name=l90 sig_type=std_logic lab=bd_n}
C {devices/lab_pin.sym} 1640 130 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 100 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 0 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l93 sig_type=std_logic lab=fb_a}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l94 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l95 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -100 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -130 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 -100 0 0 {name=l98 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1880 -70 0 1 {name=l99 sig_type=std_logic lab=fb_a}
C {devices/lab_pin.sym} 1880 -100 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 100 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 70 0 1 {name=l101 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l102 sig_type=std_logic lab=bd}
C {devices/lab_pin.sym} 1880 130 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 100 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l106 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l107 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l109 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l110 sig_type=std_logic lab=fb_x}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l111 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l113 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l114 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -100 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 -130 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l118 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 2160 -70 0 1 {name=l119 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 2160 -100 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 0 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 -30 0 1 {name=l121 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l122 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2160 30 0 1 {name=l123 sig_type=std_logic lab=fb_c}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 100 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 70 0 1 {name=l125 sig_type=std_logic lab=fb_c}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l126 sig_type=std_logic lab=fb_y}
C {devices/lab_pin.sym} 2160 130 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 100 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l130 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l131 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2400 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 100 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 70 0 1 {name=l133 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2360 100 0 0 {name=l134 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 2400 130 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2400 100 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 0 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2640 -30 0 1 {name=l137 sig_type=std_logic lab=fc_a}
C {devices/lab_pin.sym} 2600 0 0 0 {name=l138 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2640 30 0 1 {name=l139 sig_type=std_logic lab=fc_x}
C {devices/lab_pin.sym} 2640 0 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -100 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2640 -130 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 -100 0 0 {name=l142 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2640 -70 0 1 {name=l143 sig_type=std_logic lab=fc_a}
C {devices/lab_pin.sym} 2640 -100 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 100 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2640 70 0 1 {name=l145 sig_type=std_logic lab=fc_x}
C {devices/lab_pin.sym} 2600 100 0 0 {name=l146 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2640 130 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2640 100 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -100 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -130 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 -100 0 0 {name=l150 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2780 -70 0 1 {name=l151 sig_type=std_logic lab=fc_y}
C {devices/lab_pin.sym} 2780 -100 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 0 0 0 {name=M39 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -30 0 1 {name=l153 sig_type=std_logic lab=fc_y}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l154 sig_type=std_logic lab=fc_x}
C {devices/lab_pin.sym} 2780 30 0 1 {name=l155 sig_type=std_logic lab=fc_b}
C {devices/lab_pin.sym} 2780 0 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 100 0 0 {name=M40 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 70 0 1 {name=l157 sig_type=std_logic lab=fc_b}
C {devices/lab_pin.sym} 2740 100 0 0 {name=l158 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2780 130 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 100 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -100 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -130 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l162 sig_type=std_logic lab=fc_y}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=l163 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l165 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l166 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l167 sig_type=std_logic lab=fc_c}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 70 0 1 {name=l169 sig_type=std_logic lab=fc_c}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l170 sig_type=std_logic lab=fc_y}
C {devices/lab_pin.sym} 2920 130 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 100 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l174 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 20 530 0 1 {name=l175 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 500 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l177 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -20 600 0 0 {name=l178 sig_type=std_logic lab=c_n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 500 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 470 0 1 {name=l181 sig_type=std_logic lab=fd_a}
C {devices/lab_pin.sym} 220 500 0 0 {name=l182 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 260 530 0 1 {name=l183 sig_type=std_logic lab=fd_x}
C {devices/lab_pin.sym} 260 500 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 370 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 400 0 0 {name=l186 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 260 430 0 1 {name=l187 sig_type=std_logic lab=fd_a}
C {devices/lab_pin.sym} 260 400 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 1 {name=l189 sig_type=std_logic lab=fd_x}
C {devices/lab_pin.sym} 220 600 0 0 {name=l190 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 260 630 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 600 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 400 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 400 0 0 {name=l194 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 400 430 0 1 {name=l195 sig_type=std_logic lab=fd_y}
C {devices/lab_pin.sym} 400 400 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 500 0 0 {name=M50 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 1 {name=l197 sig_type=std_logic lab=fd_y}
C {devices/lab_pin.sym} 360 500 0 0 {name=l198 sig_type=std_logic lab=fd_x}
C {devices/lab_pin.sym} 400 530 0 1 {name=l199 sig_type=std_logic lab=fd_b}
C {devices/lab_pin.sym} 400 500 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 600 0 0 {name=M51 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l201 sig_type=std_logic lab=fd_b}
C {devices/lab_pin.sym} 360 600 0 0 {name=l202 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 400 630 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 600 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 400 0 0 {name=l206 sig_type=std_logic lab=fd_y}
C {devices/lab_pin.sym} 540 430 0 1 {name=l207 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 540 400 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=l209 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 500 500 0 0 {name=l210 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 540 530 0 1 {name=l211 sig_type=std_logic lab=fd_c}
C {devices/lab_pin.sym} 540 500 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 1 {name=l213 sig_type=std_logic lab=fd_c}
C {devices/lab_pin.sym} 500 600 0 0 {name=l214 sig_type=std_logic lab=fd_y}
C {devices/lab_pin.sym} 540 630 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 600 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 500 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 470 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 500 0 0 {name=l218 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 780 530 0 1 {name=l219 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 780 500 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 600 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 570 0 1 {name=l221 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 740 600 0 0 {name=l222 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 780 630 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 600 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 500 0 0 {name=l226 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l227 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l229 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 980 600 0 0 {name=l230 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l234 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l235 sig_type=std_logic lab=hold_n_m}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 500 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 470 0 1 {name=l237 sig_type=std_logic lab=hold_n_m}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l238 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1260 530 0 1 {name=l239 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1260 500 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l241 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l242 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 600 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l245 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l246 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 600 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 500 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 470 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 500 0 0 {name=l250 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1640 530 0 1 {name=l251 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1640 500 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 600 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1640 570 0 1 {name=l253 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1600 600 0 0 {name=l254 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1640 630 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 600 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 500 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 470 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 500 0 0 {name=l258 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 1880 530 0 1 {name=l259 sig_type=std_logic lab=f_b}
C {devices/lab_pin.sym} 1880 500 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 600 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 570 0 1 {name=l261 sig_type=std_logic lab=f_b}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l262 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 1880 630 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 600 0 1 {name=l264 sig_type=std_logic lab=vss}
T {f_b rather than f_n, so the toggle loop outlasts the stage 2 discharge} 1840 420 0 0 0.2 0.2 {}
T {f holds unless abcd = 0000} 2080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=M67 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l265 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l266 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l267 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M68 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l269 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l270 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l271 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 500 0 0 {name=M69 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 470 0 1 {name=l273 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l274 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 2360 530 0 1 {name=l275 sig_type=std_logic lab=f_b}
C {devices/lab_pin.sym} 2360 500 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 600 0 0 {name=M70 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 570 0 1 {name=l277 sig_type=std_logic lab=f_b}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l278 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2360 630 0 1 {name=l279 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 2360 600 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 500 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2600 470 0 1 {name=l281 sig_type=std_logic lab=ff_a}
C {devices/lab_pin.sym} 2560 500 0 0 {name=l282 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2600 530 0 1 {name=l283 sig_type=std_logic lab=ff_x}
C {devices/lab_pin.sym} 2600 500 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 400 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2600 370 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2560 400 0 0 {name=l286 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 2600 430 0 1 {name=l287 sig_type=std_logic lab=ff_a}
C {devices/lab_pin.sym} 2600 400 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 600 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2600 570 0 1 {name=l289 sig_type=std_logic lab=ff_x}
C {devices/lab_pin.sym} 2560 600 0 0 {name=l290 sig_type=std_logic lab=fd}
C {devices/lab_pin.sym} 2600 630 0 1 {name=l291 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 600 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 400 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 370 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2700 400 0 0 {name=l294 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2740 430 0 1 {name=l295 sig_type=std_logic lab=ff_y}
C {devices/lab_pin.sym} 2740 400 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 500 0 0 {name=M75 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 470 0 1 {name=l297 sig_type=std_logic lab=ff_y}
C {devices/lab_pin.sym} 2700 500 0 0 {name=l298 sig_type=std_logic lab=ff_x}
C {devices/lab_pin.sym} 2740 530 0 1 {name=l299 sig_type=std_logic lab=ff_b}
C {devices/lab_pin.sym} 2740 500 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 600 0 0 {name=M76 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 570 0 1 {name=l301 sig_type=std_logic lab=ff_b}
C {devices/lab_pin.sym} 2700 600 0 0 {name=l302 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2740 630 0 1 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 600 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 400 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 370 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2840 400 0 0 {name=l306 sig_type=std_logic lab=ff_y}
C {devices/lab_pin.sym} 2880 430 0 1 {name=l307 sig_type=std_logic lab=f_n}
C {devices/lab_pin.sym} 2880 400 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 500 0 0 {name=M78 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 470 0 1 {name=l309 sig_type=std_logic lab=f_n}
C {devices/lab_pin.sym} 2840 500 0 0 {name=l310 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2880 530 0 1 {name=l311 sig_type=std_logic lab=ff_c}
C {devices/lab_pin.sym} 2880 500 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 600 0 0 {name=M79 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 570 0 1 {name=l313 sig_type=std_logic lab=ff_c}
C {devices/lab_pin.sym} 2840 600 0 0 {name=l314 sig_type=std_logic lab=ff_y}
C {devices/lab_pin.sym} 2880 630 0 1 {name=l315 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 600 0 1 {name=l316 sig_type=std_logic lab=vss}
T {toggle, divide by 16} 2560 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M80 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l318 sig_type=std_logic lab=f_n}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l319 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M81 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l321 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l322 sig_type=std_logic lab=f_n}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l323 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1000 0 0 {name=M82 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 970 0 1 {name=l325 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l326 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 260 1030 0 1 {name=l327 sig_type=std_logic lab=clk_word}
C {devices/lab_pin.sym} 260 1000 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1100 0 0 {name=M83 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 1070 0 1 {name=l329 sig_type=std_logic lab=clk_word}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l330 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 260 1130 0 1 {name=l331 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 1100 0 1 {name=l332 sig_type=std_logic lab=vss}
T {drivers scaled to their loads} 220 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=M84 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 970 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l334 sig_type=std_logic lab=f_n}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l335 sig_type=std_logic lab=clk_logic}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1100 0 0 {name=M85 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 1070 0 1 {name=l337 sig_type=std_logic lab=clk_logic}
C {devices/lab_pin.sym} 460 1100 0 0 {name=l338 sig_type=std_logic lab=f_n}
C {devices/lab_pin.sym} 500 1130 0 1 {name=l339 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1100 0 1 {name=l340 sig_type=std_logic lab=vss}
