v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=vf}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=vp}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=vi}
C {devices/iopin.sym} -400 -880 0 0 {name=p4 lab=iband}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=vctl}
C {devices/opin.sym} -400 -800 0 0 {name=p6 lab=p0p}
C {devices/opin.sym} -400 -760 0 0 {name=p7 lab=p0n}
C {devices/opin.sym} -400 -720 0 0 {name=p8 lab=p1p}
C {devices/opin.sym} -400 -680 0 0 {name=p9 lab=p1n}
C {devices/opin.sym} -400 -640 0 0 {name=p10 lab=p2p}
C {devices/opin.sym} -400 -600 0 0 {name=p11 lab=p2n}
C {devices/opin.sym} -400 -560 0 0 {name=p12 lab=p3p}
C {devices/opin.sym} -400 -520 0 0 {name=p13 lab=p3n}
C {devices/ipin.sym} -400 -480 0 0 {name=p14 lab=nbias}
C {devices/iopin.sym} -400 -440 0 0 {name=p15 lab=vcc}
C {devices/iopin.sym} -400 -400 0 0 {name=p16 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=RP0 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l2 sig_type=std_logic lab=p0p}
T {150 ohm, 0.3 V at 2 mA} 440 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -600 0 0 {name=RN0 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -630 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 -570 0 0 {name=l4 sig_type=std_logic lab=p0n}
C {sg13g2_pr/npn13G2.sym} 400 -400 0 0 {name=QM0A model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l5 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l6 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l7 sig_type=std_logic lab=em0}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {main pair} 440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=QM0B model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l9 sig_type=std_logic lab=p0p}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l11 sig_type=std_logic lab=em0}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -400 0 0 {name=QL0A model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l13 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l14 sig_type=std_logic lab=p0p}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l15 sig_type=std_logic lab=el0}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {latch pair} 840 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -400 0 0 {name=QL0B model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l17 sig_type=std_logic lab=p0p}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l18 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l19 sig_type=std_logic lab=el0}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=QCM0 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l21 sig_type=std_logic lab=em0}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l23 sig_type=std_logic lab=am0}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {tail cascodes} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=QCL0 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l25 sig_type=std_logic lab=el0}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l26 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l27 sig_type=std_logic lab=al0}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MM0 l=0.25u w=4u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l29 sig_type=std_logic lab=am0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l30 sig_type=std_logic lab=nfast}
C {devices/lab_pin.sym} 420 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {5x fast reference} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=ML0 l=0.25u w=4u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 sig_type=std_logic lab=al0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 sig_type=std_logic lab=nslow}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {5x slow reference} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MVP0A l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l37 sig_type=std_logic lab=p0p}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l38 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l39 sig_type=std_logic lab=p0p}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l40 sig_type=std_logic lab=vcc}
T {vp varactors} 1240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MVP0B l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l41 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l42 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l43 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l44 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MVI0A l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l45 sig_type=std_logic lab=p0p}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l46 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l47 sig_type=std_logic lab=p0p}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {vi varactors} 1240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MVI0B l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l49 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l50 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l51 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l52 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 1600 -600 0 0 {name=RP1 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -630 0 0 {name=l53 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1600 -570 0 0 {name=l54 sig_type=std_logic lab=p1p}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=RN1 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -630 0 0 {name=l55 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1800 -570 0 0 {name=l56 sig_type=std_logic lab=p1n}
C {sg13g2_pr/npn13G2.sym} 1600 -400 0 0 {name=QM1A model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l57 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l58 sig_type=std_logic lab=p0p}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l59 sig_type=std_logic lab=em1}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 -400 0 0 {name=QM1B model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l61 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l62 sig_type=std_logic lab=p0n}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l63 sig_type=std_logic lab=em1}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 -400 0 0 {name=QL1A model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l65 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l66 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l67 sig_type=std_logic lab=el1}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 -400 0 0 {name=QL1B model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l69 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l70 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l71 sig_type=std_logic lab=el1}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 0 {name=QCM1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l73 sig_type=std_logic lab=em1}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l74 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l75 sig_type=std_logic lab=am1}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 -200 0 0 {name=QCL1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l77 sig_type=std_logic lab=el1}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l78 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l79 sig_type=std_logic lab=al1}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MM1 l=0.25u w=4u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l81 sig_type=std_logic lab=am1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l82 sig_type=std_logic lab=nfast}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=ML1 l=0.25u w=4u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l85 sig_type=std_logic lab=al1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l86 sig_type=std_logic lab=nslow}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MVP1A l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l89 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l90 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l91 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l92 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=MVP1B l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l93 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l94 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l95 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l96 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MVI1A l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l97 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l98 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l99 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l100 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MVI1B l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l101 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l102 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l103 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l104 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 2400 -200 0 0 {name=RDP1 w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -230 0 0 {name=l105 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2400 -170 0 0 {name=l106 sig_type=std_logic lab=dp1}
C {sg13g2_pr/rppd.sym} 2600 -200 0 0 {name=RDN1 w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=l107 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2600 -170 0 0 {name=l108 sig_type=std_logic lab=dn1}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QD1A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l109 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l110 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l111 sig_type=std_logic lab=de1}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QD1B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l113 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l114 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l115 sig_type=std_logic lab=de1}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RDT1 w=2e-6 l=1.67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l117 sig_type=std_logic lab=de1}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l118 sig_type=std_logic lab=dt1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MD1 l=0.5u w=4u ng=2 m=15 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l119 sig_type=std_logic lab=dt1}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l120 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 -600 0 0 {name=RP2 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -630 0 0 {name=l123 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2800 -570 0 0 {name=l124 sig_type=std_logic lab=p2p}
C {sg13g2_pr/rppd.sym} 3000 -600 0 0 {name=RN2 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 -630 0 0 {name=l125 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3000 -570 0 0 {name=l126 sig_type=std_logic lab=p2n}
C {sg13g2_pr/npn13G2.sym} 2800 -400 0 0 {name=QM2A model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l127 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l128 sig_type=std_logic lab=p1p}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l129 sig_type=std_logic lab=em2}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 -400 0 0 {name=QM2B model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l131 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l132 sig_type=std_logic lab=p1n}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l133 sig_type=std_logic lab=em2}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 -400 0 0 {name=QL2A model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l135 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l136 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l137 sig_type=std_logic lab=el2}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 -400 0 0 {name=QL2B model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3420 -430 0 1 {name=l139 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l140 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=l141 sig_type=std_logic lab=el2}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 -200 0 0 {name=QCM2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l143 sig_type=std_logic lab=em2}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l144 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l145 sig_type=std_logic lab=am2}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 -200 0 0 {name=QCL2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l147 sig_type=std_logic lab=el2}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l148 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l149 sig_type=std_logic lab=al2}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MM2 l=0.25u w=4u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l151 sig_type=std_logic lab=am2}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l152 sig_type=std_logic lab=nfast}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=ML2 l=0.25u w=4u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l155 sig_type=std_logic lab=al2}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l156 sig_type=std_logic lab=nslow}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=MVP2A l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -630 0 1 {name=l159 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l160 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 3620 -570 0 1 {name=l161 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l162 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -600 0 0 {name=MVP2B l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -630 0 1 {name=l163 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 3780 -600 0 0 {name=l164 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 3820 -570 0 1 {name=l165 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 3820 -600 0 1 {name=l166 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=MVI2A l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l167 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l168 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l169 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l170 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -400 0 0 {name=MVI2B l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -430 0 1 {name=l171 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 3780 -400 0 0 {name=l172 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 3820 -370 0 1 {name=l173 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 3820 -400 0 1 {name=l174 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 4000 -600 0 0 {name=RP3 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4000 -630 0 0 {name=l175 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4000 -570 0 0 {name=l176 sig_type=std_logic lab=p3p}
C {sg13g2_pr/rppd.sym} 4200 -600 0 0 {name=RN3 w=2e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 -630 0 0 {name=l177 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4200 -570 0 0 {name=l178 sig_type=std_logic lab=p3n}
C {sg13g2_pr/npn13G2.sym} 4000 -400 0 0 {name=QM3A model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 4020 -430 0 1 {name=l179 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 3980 -400 0 0 {name=l180 sig_type=std_logic lab=p2p}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l181 sig_type=std_logic lab=em3}
C {devices/lab_pin.sym} 4020 -400 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 -400 0 0 {name=QM3B model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 4220 -430 0 1 {name=l183 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} 4180 -400 0 0 {name=l184 sig_type=std_logic lab=p2n}
C {devices/lab_pin.sym} 4220 -370 0 1 {name=l185 sig_type=std_logic lab=em3}
C {devices/lab_pin.sym} 4220 -400 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4400 -400 0 0 {name=QL3A model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 4420 -430 0 1 {name=l187 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 4380 -400 0 0 {name=l188 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} 4420 -370 0 1 {name=l189 sig_type=std_logic lab=el3}
C {devices/lab_pin.sym} 4420 -400 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4600 -400 0 0 {name=QL3B model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 4620 -430 0 1 {name=l191 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} 4580 -400 0 0 {name=l192 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 4620 -370 0 1 {name=l193 sig_type=std_logic lab=el3}
C {devices/lab_pin.sym} 4620 -400 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 -200 0 0 {name=QCM3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l195 sig_type=std_logic lab=em3}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l196 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l197 sig_type=std_logic lab=am3}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4400 -200 0 0 {name=QCL3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 4420 -230 0 1 {name=l199 sig_type=std_logic lab=el3}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l200 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 4420 -170 0 1 {name=l201 sig_type=std_logic lab=al3}
C {devices/lab_pin.sym} 4420 -200 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MM3 l=0.25u w=4u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l203 sig_type=std_logic lab=am3}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l204 sig_type=std_logic lab=nfast}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=ML3 l=0.25u w=4u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l207 sig_type=std_logic lab=al3}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l208 sig_type=std_logic lab=nslow}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -600 0 0 {name=MVP3A l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -630 0 1 {name=l211 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} 4780 -600 0 0 {name=l212 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 4820 -570 0 1 {name=l213 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} 4820 -600 0 1 {name=l214 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -600 0 0 {name=MVP3B l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 -630 0 1 {name=l215 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 4980 -600 0 0 {name=l216 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 5020 -570 0 1 {name=l217 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 5020 -600 0 1 {name=l218 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -400 0 0 {name=MVI3A l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -430 0 1 {name=l219 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} 4780 -400 0 0 {name=l220 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 4820 -370 0 1 {name=l221 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} 4820 -400 0 1 {name=l222 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -400 0 0 {name=MVI3B l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 -430 0 1 {name=l223 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 4980 -400 0 0 {name=l224 sig_type=std_logic lab=vi}
C {devices/lab_pin.sym} 5020 -370 0 1 {name=l225 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 5020 -400 0 1 {name=l226 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 4800 -200 0 0 {name=RDP3 w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4800 -230 0 0 {name=l227 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 4800 -170 0 0 {name=l228 sig_type=std_logic lab=dp3}
C {sg13g2_pr/rppd.sym} 5000 -200 0 0 {name=RDN3 w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5000 -230 0 0 {name=l229 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 5000 -170 0 0 {name=l230 sig_type=std_logic lab=dn3}
C {sg13g2_pr/npn13G2.sym} 4800 0 0 0 {name=QD3A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l231 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l232 sig_type=std_logic lab=p3p}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l233 sig_type=std_logic lab=de3}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5000 0 0 0 {name=QD3B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=l235 sig_type=std_logic lab=dp3}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l236 sig_type=std_logic lab=p3n}
C {devices/lab_pin.sym} 5020 30 0 1 {name=l237 sig_type=std_logic lab=de3}
C {devices/lab_pin.sym} 5020 0 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 4800 200 0 0 {name=RDT3 w=2e-6 l=1.67e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4800 170 0 0 {name=l239 sig_type=std_logic lab=de3}
C {devices/lab_pin.sym} 4800 230 0 0 {name=l240 sig_type=std_logic lab=dt3}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 200 0 0 {name=MD3 l=0.5u w=4u ng=2 m=15 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 170 0 1 {name=l241 sig_type=std_logic lab=dt3}
C {devices/lab_pin.sym} 4980 200 0 0 {name=l242 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 5020 230 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5020 200 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RCAS w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l245 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 430 0 0 {name=l246 sig_type=std_logic lab=vcas}
T {about 50 uA into the vcas stack} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QVC model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 370 0 1 {name=l247 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 180 400 0 0 {name=l248 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 220 430 0 1 {name=l249 sig_type=std_logic lab=vce}
C {devices/lab_pin.sym} 220 400 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MVC l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l251 sig_type=std_logic lab=vce}
C {devices/lab_pin.sym} 380 400 0 0 {name=l252 sig_type=std_logic lab=vce}
C {devices/lab_pin.sym} 420 430 0 1 {name=l253 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M0 l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l255 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l256 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l258 sig_type=std_logic lab=vss}
T {400 uA total reference} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QC0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l259 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l260 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 630 0 1 {name=l261 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 20 600 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 600 0 0 {name=RC0 w=1e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 570 0 0 {name=l263 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} -200 630 0 0 {name=l264 sig_type=std_logic lab=c0}
T {0.2 V off the cascode vce} -160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP0 l=0.25u w=1u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l265 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 180 600 0 0 {name=l266 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 220 630 0 1 {name=l267 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 220 600 0 1 {name=l268 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP3 l=0.25u w=1u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l269 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 380 600 0 0 {name=l270 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 420 630 0 1 {name=l271 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 420 600 0 1 {name=l272 sig_type=std_logic lab=vcc}
T {total into the slow node} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP4 l=0.25u w=1u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l273 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 580 600 0 0 {name=l274 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 620 630 0 1 {name=l275 sig_type=std_logic lab=yf}
C {devices/lab_pin.sym} 620 600 0 1 {name=l276 sig_type=std_logic lab=vcc}
T {fast floor} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP1 l=0.25u w=1u ng=1 m=11 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l277 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 780 600 0 0 {name=l278 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} 820 630 0 1 {name=l279 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} 820 600 0 1 {name=l280 sig_type=std_logic lab=vcc}
T {band current sinks here} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP2 l=0.25u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l281 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 980 600 0 0 {name=l282 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l283 sig_type=std_logic lab=yf}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l284 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MFT1 l=0.25u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l285 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l286 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l287 sig_type=std_logic lab=sfa}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l288 sig_type=std_logic lab=vcc}
T {vf transconductor, gates only so Cf sees no dc load} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MFT2 l=0.25u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l289 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l290 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l291 sig_type=std_logic lab=sfb}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l292 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MFA l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l293 sig_type=std_logic lab=sfa}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l294 sig_type=std_logic lab=vf}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l295 sig_type=std_logic lab=fdump}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l296 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MFB l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l297 sig_type=std_logic lab=sfb}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l298 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l299 sig_type=std_logic lab=yf}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l300 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=RF w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l301 sig_type=std_logic lab=sfa}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l302 sig_type=std_logic lab=sfb}
T {sets kf} 1340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 800 0 0 {name=QFD model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l303 sig_type=std_logic lab=fdump}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l304 sig_type=std_logic lab=fdump}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l305 sig_type=std_logic lab=fdn}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MFD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l307 sig_type=std_logic lab=fdn}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l308 sig_type=std_logic lab=fdn}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l309 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l310 sig_type=std_logic lab=vss}
T {narrow, keeps fdump within 1.32 V of vcc} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=QFL model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l311 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l312 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l313 sig_type=std_logic lab=afl}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l314 sig_type=std_logic lab=vss}
T {floor keeps iband off the rails, base on pt for vce} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MFL l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l315 sig_type=std_logic lab=afl}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l316 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l317 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l318 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=QDF model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l319 sig_type=std_logic lab=yf}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l320 sig_type=std_logic lab=yf}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l321 sig_type=std_logic lab=yfe}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l322 sig_type=std_logic lab=vss}
T {fast reference} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 700 0 0 {name=RYF w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l323 sig_type=std_logic lab=yfe}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l324 sig_type=std_logic lab=nfast}
T {lifts yf off vcc - 1.32 V} 2240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNF l=0.25u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l325 sig_type=std_logic lab=nfast}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l326 sig_type=std_logic lab=nfast}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l327 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l329 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l330 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l331 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l332 sig_type=std_logic lab=vss}
T {slow = total - fast} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MN2 l=0.25u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l333 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l334 sig_type=std_logic lab=nfast}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l335 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 600 0 0 {name=QDS model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l337 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l338 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l339 sig_type=std_logic lab=sle}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3000 700 0 0 {name=RSL w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 670 0 0 {name=l341 sig_type=std_logic lab=sle}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l342 sig_type=std_logic lab=nslow}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MNS l=0.25u w=4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l343 sig_type=std_logic lab=nslow}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l344 sig_type=std_logic lab=nslow}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l345 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l346 sig_type=std_logic lab=vss}
