v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -960 0 0 {name=p1 lab=d0p}
C {devices/ipin.sym} -600 -920 0 0 {name=p2 lab=d0n}
C {devices/ipin.sym} -600 -880 0 0 {name=p3 lab=e0p}
C {devices/ipin.sym} -600 -840 0 0 {name=p4 lab=e0n}
C {devices/ipin.sym} -600 -800 0 0 {name=p5 lab=d1p}
C {devices/ipin.sym} -600 -760 0 0 {name=p6 lab=d1n}
C {devices/ipin.sym} -600 -720 0 0 {name=p7 lab=e1p}
C {devices/ipin.sym} -600 -680 0 0 {name=p8 lab=e1n}
C {devices/ipin.sym} -600 -640 0 0 {name=p9 lab=clkp}
C {devices/ipin.sym} -600 -600 0 0 {name=p10 lab=clkn}
C {devices/opin.sym} -600 -560 0 0 {name=p11 lab=upp}
C {devices/opin.sym} -600 -520 0 0 {name=p12 lab=upn}
C {devices/opin.sym} -600 -480 0 0 {name=p13 lab=dnp}
C {devices/opin.sym} -600 -440 0 0 {name=p14 lab=dnn}
C {devices/ipin.sym} -600 -400 0 0 {name=p15 lab=nbias}
C {devices/iopin.sym} -600 -360 0 0 {name=p16 lab=vcc}
C {devices/iopin.sym} -600 -320 0 0 {name=p17 lab=vss}
T {window a: d0 e0 d1, retimed while clkp is high} -600 -1200 0 0 0.2 0.2 {}
T {window b: d1 e1 and the next d0, retimed while clkp is low} -600 -1160 0 0 0.2 0.2 {}
T {up = d xor e (clock late), dn = e xor next d (clock early)} -600 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -800 0 0 {name=QF0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=e0p}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=e0fp}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vss}
T {follower} 40 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -600 0 0 {name=RF0 w=1e-6 l=22.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l5 sig_type=std_logic lab=e0fp}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l6 sig_type=std_logic lab=vss}
T {6k, 0.25 mA} 40 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -800 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l7 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l8 sig_type=std_logic lab=e0n}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l9 sig_type=std_logic lab=e0fn}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 220 -600 0 0 {name=RF1 w=1e-6 l=22.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l11 sig_type=std_logic lab=e0fn}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -800 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l14 sig_type=std_logic lab=e1p}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l15 sig_type=std_logic lab=e1fp}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 -600 0 0 {name=RF2 w=1e-6 l=22.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l17 sig_type=std_logic lab=e1fp}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -800 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l20 sig_type=std_logic lab=e1n}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l21 sig_type=std_logic lab=e1fn}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 620 -600 0 0 {name=RF3 w=1e-6 l=22.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l23 sig_type=std_logic lab=e1fn}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rupap w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 30 0 0 {name=l26 sig_type=std_logic lab=upap}
T {434 ohm, 270 mV at 0.63 mA} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rupan w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 30 0 0 {name=l28 sig_type=std_logic lab=upan}
C {devices/capa.sym} 400 0 0 0 {name=C1 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l29 sig_type=std_logic lab=upap}
C {devices/lab_pin.sym} 400 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 0 0 0 {name=C2 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l31 sig_type=std_logic lab=upan}
C {devices/lab_pin.sym} 600 30 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qupa1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 sig_type=std_logic lab=upap}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 sig_type=std_logic lab=upa_x1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {upa = d0 xor e0} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qupa2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l37 sig_type=std_logic lab=upan}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 220 230 0 1 {name=l39 sig_type=std_logic lab=upa_x1}
C {devices/lab_pin.sym} 220 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Qupa3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l41 sig_type=std_logic lab=upan}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} 420 230 0 1 {name=l43 sig_type=std_logic lab=upa_x2}
C {devices/lab_pin.sym} 420 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Qupa4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l45 sig_type=std_logic lab=upap}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 620 230 0 1 {name=l47 sig_type=std_logic lab=upa_x2}
C {devices/lab_pin.sym} 620 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=Qupa5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 370 0 1 {name=l49 sig_type=std_logic lab=upa_x1}
C {devices/lab_pin.sym} 80 400 0 0 {name=l50 sig_type=std_logic lab=e0fp}
C {devices/lab_pin.sym} 120 430 0 1 {name=l51 sig_type=std_logic lab=upa_t}
C {devices/lab_pin.sym} 120 400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 400 0 0 {name=Qupa6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 370 0 1 {name=l53 sig_type=std_logic lab=upa_x2}
C {devices/lab_pin.sym} 480 400 0 0 {name=l54 sig_type=std_logic lab=e0fn}
C {devices/lab_pin.sym} 520 430 0 1 {name=l55 sig_type=std_logic lab=upa_t}
C {devices/lab_pin.sym} 520 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mupa l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l57 sig_type=std_logic lab=upa_t}
C {devices/lab_pin.sym} 280 600 0 0 {name=l58 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {0.6 mA} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rdnap w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l61 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l62 sig_type=std_logic lab=dnap}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rdnan w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l63 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l64 sig_type=std_logic lab=dnan}
C {devices/capa.sym} 1400 0 0 0 {name=C3 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l65 sig_type=std_logic lab=dnap}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 0 0 0 {name=C4 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l67 sig_type=std_logic lab=dnan}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=Qdna1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l69 sig_type=std_logic lab=dnap}
C {devices/lab_pin.sym} 980 200 0 0 {name=l70 sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l71 sig_type=std_logic lab=dna_x1}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {dna = d1 xor e0} 1040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Qdna2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l73 sig_type=std_logic lab=dnan}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l74 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l75 sig_type=std_logic lab=dna_x1}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=Qdna3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l77 sig_type=std_logic lab=dnan}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l78 sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l79 sig_type=std_logic lab=dna_x2}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=Qdna4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l81 sig_type=std_logic lab=dnap}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l82 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l83 sig_type=std_logic lab=dna_x2}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 400 0 0 {name=Qdna5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l85 sig_type=std_logic lab=dna_x1}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l86 sig_type=std_logic lab=e0fp}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l87 sig_type=std_logic lab=dna_t}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=Qdna6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l89 sig_type=std_logic lab=dna_x2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l90 sig_type=std_logic lab=e0fn}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l91 sig_type=std_logic lab=dna_t}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=Mdna l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l93 sig_type=std_logic lab=dna_t}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=Rupbp w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l97 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l98 sig_type=std_logic lab=upbp}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=Rupbn w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l99 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l100 sig_type=std_logic lab=upbn}
C {devices/capa.sym} 2400 0 0 0 {name=C5 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l101 sig_type=std_logic lab=upbp}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=C6 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l103 sig_type=std_logic lab=upbn}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 0 {name=Qupb1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l105 sig_type=std_logic lab=upbp}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l106 sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l107 sig_type=std_logic lab=upb_x1}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l108 sig_type=std_logic lab=vss}
T {upb = d1 xor e1} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 200 0 0 {name=Qupb2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l109 sig_type=std_logic lab=upbn}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l110 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l111 sig_type=std_logic lab=upb_x1}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 200 0 0 {name=Qupb3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l113 sig_type=std_logic lab=upbn}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l114 sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l115 sig_type=std_logic lab=upb_x2}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 200 0 0 {name=Qupb4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l117 sig_type=std_logic lab=upbp}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l118 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l119 sig_type=std_logic lab=upb_x2}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 400 0 0 {name=Qupb5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l121 sig_type=std_logic lab=upb_x1}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l122 sig_type=std_logic lab=e1fp}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l123 sig_type=std_logic lab=upb_t}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 400 0 0 {name=Qupb6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l125 sig_type=std_logic lab=upb_x2}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l126 sig_type=std_logic lab=e1fn}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l127 sig_type=std_logic lab=upb_t}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=Mupb l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l129 sig_type=std_logic lab=upb_t}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l130 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=Rdnbp w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l133 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l134 sig_type=std_logic lab=dnbp}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=Rdnbn w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l135 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l136 sig_type=std_logic lab=dnbn}
C {devices/capa.sym} 3400 0 0 0 {name=C7 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l137 sig_type=std_logic lab=dnbp}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3600 0 0 0 {name=C8 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l139 sig_type=std_logic lab=dnbn}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 200 0 0 {name=Qdnb1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l141 sig_type=std_logic lab=dnbp}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l142 sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l143 sig_type=std_logic lab=dnb_x1}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l144 sig_type=std_logic lab=vss}
T {dnb = d0 xor e1} 3040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 200 0 0 {name=Qdnb2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l145 sig_type=std_logic lab=dnbn}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l146 sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l147 sig_type=std_logic lab=dnb_x1}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 200 0 0 {name=Qdnb3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l149 sig_type=std_logic lab=dnbn}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l150 sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l151 sig_type=std_logic lab=dnb_x2}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 200 0 0 {name=Qdnb4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l153 sig_type=std_logic lab=dnbp}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l154 sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l155 sig_type=std_logic lab=dnb_x2}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3100 400 0 0 {name=Qdnb5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3120 370 0 1 {name=l157 sig_type=std_logic lab=dnb_x1}
C {devices/lab_pin.sym} 3080 400 0 0 {name=l158 sig_type=std_logic lab=e1fp}
C {devices/lab_pin.sym} 3120 430 0 1 {name=l159 sig_type=std_logic lab=dnb_t}
C {devices/lab_pin.sym} 3120 400 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3500 400 0 0 {name=Qdnb6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3520 370 0 1 {name=l161 sig_type=std_logic lab=dnb_x2}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l162 sig_type=std_logic lab=e1fn}
C {devices/lab_pin.sym} 3520 430 0 1 {name=l163 sig_type=std_logic lab=dnb_t}
C {devices/lab_pin.sym} 3520 400 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 600 0 0 {name=Mdnb l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 570 0 1 {name=l165 sig_type=std_logic lab=dnb_t}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l166 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3320 630 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 600 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rupa_lp w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l169 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l170 sig_type=std_logic lab=upa_lp}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=Rupa_ln w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l171 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l172 sig_type=std_logic lab=upa_ln}
C {devices/capa.sym} 400 1000 0 0 {name=C9 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 970 0 0 {name=l173 sig_type=std_logic lab=upa_lp}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1000 0 0 {name=C10 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 970 0 0 {name=l175 sig_type=std_logic lab=upa_ln}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QLupa1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l177 sig_type=std_logic lab=upa_ln}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l178 sig_type=std_logic lab=upap}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l179 sig_type=std_logic lab=upa_l_ed}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l180 sig_type=std_logic lab=vss}
T {latch, tracks on clkn} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=QLupa2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l181 sig_type=std_logic lab=upa_lp}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l182 sig_type=std_logic lab=upan}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l183 sig_type=std_logic lab=upa_l_ed}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=QLupa3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l185 sig_type=std_logic lab=upa_ln}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l186 sig_type=std_logic lab=upa_lp}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l187 sig_type=std_logic lab=upa_l_eh}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=QLupa4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l189 sig_type=std_logic lab=upa_lp}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l190 sig_type=std_logic lab=upa_ln}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l191 sig_type=std_logic lab=upa_l_eh}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 1400 0 0 {name=QLupa5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l193 sig_type=std_logic lab=upa_l_ed}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l194 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l195 sig_type=std_logic lab=upa_l_t}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 1400 0 0 {name=QLupa6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 1370 0 1 {name=l197 sig_type=std_logic lab=upa_l_eh}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l198 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 520 1430 0 1 {name=l199 sig_type=std_logic lab=upa_l_t}
C {devices/lab_pin.sym} 520 1400 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MLupa l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l201 sig_type=std_logic lab=upa_l_t}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l202 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=Rdna_lp w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l205 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l206 sig_type=std_logic lab=dna_lp}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=Rdna_ln w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l207 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l208 sig_type=std_logic lab=dna_ln}
C {devices/capa.sym} 1400 1000 0 0 {name=C11 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l209 sig_type=std_logic lab=dna_lp}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1000 0 0 {name=C12 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l211 sig_type=std_logic lab=dna_ln}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 1200 0 0 {name=QLdna1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l213 sig_type=std_logic lab=dna_ln}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l214 sig_type=std_logic lab=dnap}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l215 sig_type=std_logic lab=dna_l_ed}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l216 sig_type=std_logic lab=vss}
T {latch, tracks on clkn} 1040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=QLdna2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l217 sig_type=std_logic lab=dna_lp}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l218 sig_type=std_logic lab=dnan}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l219 sig_type=std_logic lab=dna_l_ed}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1200 0 0 {name=QLdna3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l221 sig_type=std_logic lab=dna_ln}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l222 sig_type=std_logic lab=dna_lp}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l223 sig_type=std_logic lab=dna_l_eh}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 1200 0 0 {name=QLdna4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l225 sig_type=std_logic lab=dna_lp}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l226 sig_type=std_logic lab=dna_ln}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l227 sig_type=std_logic lab=dna_l_eh}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 1400 0 0 {name=QLdna5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l229 sig_type=std_logic lab=dna_l_ed}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l230 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l231 sig_type=std_logic lab=dna_l_t}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1400 0 0 {name=QLdna6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l233 sig_type=std_logic lab=dna_l_eh}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l234 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l235 sig_type=std_logic lab=dna_l_t}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MLdna l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l237 sig_type=std_logic lab=dna_l_t}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l238 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 1000 0 0 {name=Rupb_lp w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l241 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l242 sig_type=std_logic lab=upb_lp}
C {sg13g2_pr/rppd.sym} 2200 1000 0 0 {name=Rupb_ln w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 970 0 0 {name=l243 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l244 sig_type=std_logic lab=upb_ln}
C {devices/capa.sym} 2400 1000 0 0 {name=C13 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2400 970 0 0 {name=l245 sig_type=std_logic lab=upb_lp}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 1000 0 0 {name=C14 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2600 970 0 0 {name=l247 sig_type=std_logic lab=upb_ln}
C {devices/lab_pin.sym} 2600 1030 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 1200 0 0 {name=QLupb1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l249 sig_type=std_logic lab=upb_ln}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l250 sig_type=std_logic lab=upbp}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l251 sig_type=std_logic lab=upb_l_ed}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l252 sig_type=std_logic lab=vss}
T {latch, tracks on clkp} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 1200 0 0 {name=QLupb2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l253 sig_type=std_logic lab=upb_lp}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l254 sig_type=std_logic lab=upbn}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l255 sig_type=std_logic lab=upb_l_ed}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 1200 0 0 {name=QLupb3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l257 sig_type=std_logic lab=upb_ln}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l258 sig_type=std_logic lab=upb_lp}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l259 sig_type=std_logic lab=upb_l_eh}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 1200 0 0 {name=QLupb4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 1170 0 1 {name=l261 sig_type=std_logic lab=upb_lp}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l262 sig_type=std_logic lab=upb_ln}
C {devices/lab_pin.sym} 2620 1230 0 1 {name=l263 sig_type=std_logic lab=upb_l_eh}
C {devices/lab_pin.sym} 2620 1200 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1400 0 0 {name=QLupb5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l265 sig_type=std_logic lab=upb_l_ed}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l266 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l267 sig_type=std_logic lab=upb_l_t}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 1400 0 0 {name=QLupb6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l269 sig_type=std_logic lab=upb_l_eh}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l270 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l271 sig_type=std_logic lab=upb_l_t}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1600 0 0 {name=MLupb l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1570 0 1 {name=l273 sig_type=std_logic lab=upb_l_t}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l274 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2320 1630 0 1 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 1600 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3000 1000 0 0 {name=Rdnb_lp w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 970 0 0 {name=l277 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3000 1030 0 0 {name=l278 sig_type=std_logic lab=dnb_lp}
C {sg13g2_pr/rppd.sym} 3200 1000 0 0 {name=Rdnb_ln w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3200 970 0 0 {name=l279 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3200 1030 0 0 {name=l280 sig_type=std_logic lab=dnb_ln}
C {devices/capa.sym} 3400 1000 0 0 {name=C15 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3400 970 0 0 {name=l281 sig_type=std_logic lab=dnb_lp}
C {devices/lab_pin.sym} 3400 1030 0 0 {name=l282 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3600 1000 0 0 {name=C16 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3600 970 0 0 {name=l283 sig_type=std_logic lab=dnb_ln}
C {devices/lab_pin.sym} 3600 1030 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 1200 0 0 {name=QLdnb1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l285 sig_type=std_logic lab=dnb_ln}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l286 sig_type=std_logic lab=dnbp}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l287 sig_type=std_logic lab=dnb_l_ed}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l288 sig_type=std_logic lab=vss}
T {latch, tracks on clkp} 3040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 1200 0 0 {name=QLdnb2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=l289 sig_type=std_logic lab=dnb_lp}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l290 sig_type=std_logic lab=dnbn}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=l291 sig_type=std_logic lab=dnb_l_ed}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 1200 0 0 {name=QLdnb3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3420 1170 0 1 {name=l293 sig_type=std_logic lab=dnb_ln}
C {devices/lab_pin.sym} 3380 1200 0 0 {name=l294 sig_type=std_logic lab=dnb_lp}
C {devices/lab_pin.sym} 3420 1230 0 1 {name=l295 sig_type=std_logic lab=dnb_l_eh}
C {devices/lab_pin.sym} 3420 1200 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 1200 0 0 {name=QLdnb4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3620 1170 0 1 {name=l297 sig_type=std_logic lab=dnb_lp}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l298 sig_type=std_logic lab=dnb_ln}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=l299 sig_type=std_logic lab=dnb_l_eh}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3100 1400 0 0 {name=QLdnb5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3120 1370 0 1 {name=l301 sig_type=std_logic lab=dnb_l_ed}
C {devices/lab_pin.sym} 3080 1400 0 0 {name=l302 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 3120 1430 0 1 {name=l303 sig_type=std_logic lab=dnb_l_t}
C {devices/lab_pin.sym} 3120 1400 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3500 1400 0 0 {name=QLdnb6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3520 1370 0 1 {name=l305 sig_type=std_logic lab=dnb_l_eh}
C {devices/lab_pin.sym} 3480 1400 0 0 {name=l306 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 3520 1430 0 1 {name=l307 sig_type=std_logic lab=dnb_l_t}
C {devices/lab_pin.sym} 3520 1400 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1600 0 0 {name=MLdnb l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1570 0 1 {name=l309 sig_type=std_logic lab=dnb_l_t}
C {devices/lab_pin.sym} 3280 1600 0 0 {name=l310 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3320 1630 0 1 {name=l311 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 1600 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=Rupp w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l313 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l314 sig_type=std_logic lab=upp}
C {sg13g2_pr/rppd.sym} 200 2000 0 0 {name=Rupn w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l315 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l316 sig_type=std_logic lab=upn}
C {devices/capa.sym} 400 2000 0 0 {name=C17 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l317 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 400 2030 0 0 {name=l318 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 2000 0 0 {name=C18 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l319 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2200 0 0 {name=QMup1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l321 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l322 sig_type=std_logic lab=upa_lp}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l323 sig_type=std_logic lab=up_ea}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l324 sig_type=std_logic lab=vss}
T {mux, a on clkp} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 2200 0 0 {name=QMup2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l325 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l326 sig_type=std_logic lab=upa_ln}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l327 sig_type=std_logic lab=up_ea}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2200 0 0 {name=QMup3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l329 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l330 sig_type=std_logic lab=upb_lp}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l331 sig_type=std_logic lab=up_eb}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2200 0 0 {name=QMup4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l333 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l334 sig_type=std_logic lab=upb_ln}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l335 sig_type=std_logic lab=up_eb}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 2400 0 0 {name=QMup5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l337 sig_type=std_logic lab=up_ea}
C {devices/lab_pin.sym} 80 2400 0 0 {name=l338 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 120 2430 0 1 {name=l339 sig_type=std_logic lab=up_t}
C {devices/lab_pin.sym} 120 2400 0 1 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 2400 0 0 {name=QMup6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l341 sig_type=std_logic lab=up_eb}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l342 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l343 sig_type=std_logic lab=up_t}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=MMup l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2570 0 1 {name=l345 sig_type=std_logic lab=up_t}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l346 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 2630 0 1 {name=l347 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2600 0 1 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 2000 0 0 {name=Rdnp w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1970 0 0 {name=l349 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1000 2030 0 0 {name=l350 sig_type=std_logic lab=dnp}
C {sg13g2_pr/rppd.sym} 1200 2000 0 0 {name=Rdnn w=1e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l351 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l352 sig_type=std_logic lab=dnn}
C {devices/capa.sym} 1400 2000 0 0 {name=C19 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l353 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=l354 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2000 0 0 {name=C20 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l355 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 1600 2030 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 2200 0 0 {name=QMdn1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=l357 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l358 sig_type=std_logic lab=dna_lp}
C {devices/lab_pin.sym} 1020 2230 0 1 {name=l359 sig_type=std_logic lab=dn_ea}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=l360 sig_type=std_logic lab=vss}
T {mux, a on clkp} 1040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 2200 0 0 {name=QMdn2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l361 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l362 sig_type=std_logic lab=dna_ln}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l363 sig_type=std_logic lab=dn_ea}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 2200 0 0 {name=QMdn3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l365 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l366 sig_type=std_logic lab=dnb_lp}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l367 sig_type=std_logic lab=dn_eb}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 2200 0 0 {name=QMdn4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 2170 0 1 {name=l369 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l370 sig_type=std_logic lab=dnb_ln}
C {devices/lab_pin.sym} 1620 2230 0 1 {name=l371 sig_type=std_logic lab=dn_eb}
C {devices/lab_pin.sym} 1620 2200 0 1 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 2400 0 0 {name=QMdn5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 2370 0 1 {name=l373 sig_type=std_logic lab=dn_ea}
C {devices/lab_pin.sym} 1080 2400 0 0 {name=l374 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1120 2430 0 1 {name=l375 sig_type=std_logic lab=dn_t}
C {devices/lab_pin.sym} 1120 2400 0 1 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 2400 0 0 {name=QMdn6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 2370 0 1 {name=l377 sig_type=std_logic lab=dn_eb}
C {devices/lab_pin.sym} 1480 2400 0 0 {name=l378 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1520 2430 0 1 {name=l379 sig_type=std_logic lab=dn_t}
C {devices/lab_pin.sym} 1520 2400 0 1 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=MMdn l=0.5u w=4u ng=2 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 2570 0 1 {name=l381 sig_type=std_logic lab=dn_t}
C {devices/lab_pin.sym} 1280 2600 0 0 {name=l382 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1320 2630 0 1 {name=l383 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 2600 0 1 {name=l384 sig_type=std_logic lab=vss}
