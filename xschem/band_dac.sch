v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1800 -1000 0 0 {name=p1 lab=b0}
C {devices/ipin.sym} -1800 -960 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -1800 -920 0 0 {name=p3 lab=b2}
C {devices/iopin.sym} -1800 -880 0 0 {name=p4 lab=iband}
C {devices/ipin.sym} -1800 -840 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -1800 -800 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -1800 -760 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -1800 -720 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RB w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
T {about 50 uA into the cascode bias} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow, lifts the cascode emitters for vce} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -800 0 0 {name=MPA l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ptat core} -1360 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -800 0 0 {name=MPB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -1400 -600 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1200 -600 0 0 {name=QY model=npn13G2 spiceprefix=X Nx=1}
T {cascode, holds q2 out of saturation} -1160 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1400 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -1200 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} -1180 -200 0 0 {name=RE w=1e-6 l=5.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets the unit, 54 mV at 300 K} -1140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -400 0 0 {name=MST l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up} -960 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -800 0 0 {name=MPC l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {unit reference} -760 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -800 -600 0 0 {name=QDP model=npn13G2 spiceprefix=X Nx=1}
T {drops keep the pmos within 1.32 V} -760 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -780 -500 0 0 {name=RDP w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -400 0 0 {name=MDP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -800 0 0 {name=MPO l=1u w=5.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {offset, ptat less a fixed part} -560 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -600 -600 0 0 {name=QDO model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -580 -500 0 0 {name=RDO w=0.5e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -400 0 0 {name=MCO l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -400 0 0 {name=MDO l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -600 -200 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MO l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=QC0 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, iband sits near 1.8 V} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MK0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA bleed holds an off cascode's emitter near 1 V} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MI0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 units} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MK1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MI1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {2 units} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -200 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MK2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MI2 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {4 units} 1240 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -1380 -830 0 1 {name=l2 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -1380 -800 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -1180 -830 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -1180 -800 0 1 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -780 -830 0 1 {name=l6 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -780 -800 0 1 {name=l7 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -580 -830 0 1 {name=l8 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -580 -800 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l11 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l12 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -1220 -600 0 0 {name=l13 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l15 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l16 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l17 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l18 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1380 -600 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1180 -600 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1380 -370 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1380 -400 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1180 -400 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1180 -170 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 -600 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -600 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 30 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 0 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 30 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 230 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 230 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1420 -800 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -1220 -800 0 0 {name=l59 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -1180 -770 0 1 {name=l60 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -1180 -630 0 1 {name=l61 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -820 -800 0 0 {name=l62 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -620 -800 0 0 {name=l63 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -1380 -770 0 1 {name=l64 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -1380 -570 0 1 {name=l65 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -1180 -570 0 1 {name=l66 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} -1180 -370 0 1 {name=l67 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} -1020 -400 0 0 {name=l68 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l69 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 980 0 0 0 {name=l71 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l72 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -780 -770 0 1 {name=l73 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -780 -570 0 1 {name=l74 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} -780 -470 0 0 {name=l75 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l76 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l77 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 380 200 0 0 {name=l78 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 780 200 0 0 {name=l79 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l80 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} -580 -770 0 1 {name=l81 sig_type=std_logic lab=do}
C {devices/lab_pin.sym} -580 -570 0 1 {name=l82 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} -580 -470 0 0 {name=l83 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} -620 0 0 0 {name=l84 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l85 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l86 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l87 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l88 sig_type=std_logic lab=iband}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l89 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l90 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l91 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 420 30 0 1 {name=l92 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l93 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l94 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l95 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l96 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l97 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l98 sig_type=std_logic lab=s2}
N 20 -30 -20 -30 {lab=vg}
N -20 -30 -20 0 {lab=vg}
N 20 -170 20 -30 {lab=vg}
N -1380 -630 -1420 -630 {lab=d1}
N -1420 -630 -1420 -600 {lab=d1}
N -1380 -770 -1380 -630 {lab=d1}
N -1380 -430 -1420 -430 {lab=q1}
N -1420 -430 -1420 -400 {lab=q1}
N -1380 -570 -1380 -430 {lab=q1}
N -1380 -430 -1220 -430 {lab=q1}
N -1220 -430 -1220 -400 {lab=q1}
N -1180 -570 -1180 -430 {lab=c2}
N -1180 -430 -980 -430 {lab=c2}
N -1180 -370 -1180 -230 {lab=e2}
N -1180 -370 -980 -370 {lab=e2}
N -780 -630 -820 -630 {lab=dp}
N -820 -630 -820 -600 {lab=dp}
N -780 -770 -780 -630 {lab=dp}
N -780 -570 -780 -530 {lab=rp}
N -580 -630 -620 -630 {lab=do}
N -620 -630 -620 -600 {lab=do}
N -580 -770 -580 -630 {lab=do}
N -580 -570 -580 -530 {lab=ro}
N -580 -470 -580 -430 {lab=no}
N -580 -430 -620 -430 {lab=no}
N -620 -430 -620 -400 {lab=no}
N -380 -430 -580 -430 {lab=no}
N -580 -170 -580 -30 {lab=a3}
N 420 -170 420 -30 {lab=a0}
N 420 -30 620 -30 {lab=a0}
N 420 30 420 170 {lab=s0}
N 820 -170 820 -30 {lab=a1}
N 820 -30 1020 -30 {lab=a1}
N 820 30 820 170 {lab=s1}
N 1220 -170 1220 -30 {lab=a2}
N 1220 -30 1420 -30 {lab=a2}
N 1220 30 1220 170 {lab=s2}
