v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1000 0 0 {name=p1 lab=b0}
C {devices/ipin.sym} -400 -960 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=b2}
C {devices/iopin.sym} -400 -880 0 0 {name=p4 lab=iband}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -720 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RB w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=vcas}
T {about 50 uA into the cascode bias} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {narrow, lifts the cascode emitters for vce} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=QC0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l11 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l12 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l13 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {cascode, iband sits near 1.8 V} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l15 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l16 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l17 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 420 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {switch} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MK0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l19 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {1 uA bleed holds an off cascode's emitter near 1 V} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MI0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l23 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 230 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l26 sig_type=std_logic lab=vss}
T {50 uA} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l27 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l28 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l29 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l31 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l32 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l33 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MK1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l35 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l36 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MI1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l39 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l40 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 230 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l42 sig_type=std_logic lab=vss}
T {100 uA} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -200 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l43 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l44 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l45 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l47 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l48 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l49 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MK2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l51 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MI2 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l55 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l58 sig_type=std_logic lab=vss}
T {200 uA} 1240 140 0 0 0.2 0.2 {}
