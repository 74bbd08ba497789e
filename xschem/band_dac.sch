v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1900 -1200 0 0 {name=p1 lab=b0}
C {devices/ipin.sym} -1900 -1160 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -1900 -1120 0 0 {name=p3 lab=b2}
C {devices/iopin.sym} 900 -300 0 0 {name=p4 lab=iband}
C {devices/ipin.sym} -1500 200 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -1700 -1000 0 1 {name=p6 lab=vcc}
C {devices/iopin.sym} -1900 -1080 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -1700 400 0 1 {name=p8 lab=vss}
T {vdd is a port for the interface only} -1860 -1090 0 0 0.2 0.2 {}
N -1700 -1000 -1600 -1000 {lab=vcc}
N -1600 -1000 -1300 -1000 {lab=vcc}
N -1300 -1000 -1100 -1000 {lab=vcc}
N -1100 -1000 -900 -1000 {lab=vcc}
N -900 -1000 -700 -1000 {lab=vcc}
N -700 -1000 -500 -1000 {lab=vcc}
N -1700 400 -1600 400 {lab=vss}
N -1600 400 -1300 400 {lab=vss}
N -1300 400 -1100 400 {lab=vss}
N -1100 400 -900 400 {lab=vss}
N -900 400 -700 400 {lab=vss}
N -700 400 -600 400 {lab=vss}
N -600 400 -500 400 {lab=vss}
N -500 400 -400 400 {lab=vss}
N -400 400 -300 400 {lab=vss}
N -300 400 0 400 {lab=vss}
N 0 400 100 400 {lab=vss}
N 100 400 300 400 {lab=vss}
N 300 400 400 400 {lab=vss}
N 400 400 600 400 {lab=vss}
N 600 400 700 400 {lab=vss}
T {cascode bias} -1640 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -1600 -900 0 0 {name=RB w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=1 m=1}
T {about 50 uA into the cascode bias} -1580 -960 0 0 0.2 0.2 {}
N -1600 -1000 -1600 -930 {lab=vcc}
C {sg13g2_pr/npn13G2.sym} -1620 -700 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -1600 -700 0 1 {name=l1 sig_type=std_logic lab=vss}
N -1600 -870 -1600 -760 {lab=vcas}
N -1600 -760 -1600 -730 {lab=vcas}
N -1600 -760 -1640 -760 {lab=vcas}
N -1640 -760 -1640 -700 {lab=vcas}
C {devices/lab_pin.sym} -1600 -800 0 1 {name=l2 sig_type=std_logic lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 -500 0 0 {name=MB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow, lifts the cascode emitters for vce} -1580 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1600 -500 0 1 {name=l3 sig_type=std_logic lab=vss}
N -1600 -670 -1600 -560 {lab=vg}
N -1600 -560 -1600 -530 {lab=vg}
N -1600 -560 -1640 -560 {lab=vg}
N -1640 -560 -1640 -500 {lab=vg}
N -1600 -470 -1600 400 {lab=vss}
T {nbias copy} -1340 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1320 -900 0 0 {name=MPR l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1300 -900 0 1 {name=l4 sig_type=std_logic lab=vcc}
N -1300 -1000 -1300 -930 {lab=vcc}
N -1300 -870 -1300 -840 {lab=pr}
N -1300 -840 -1340 -840 {lab=pr}
N -1340 -840 -1340 -900 {lab=pr}
N -1300 -840 -1300 -230 {lab=pr}
N -1340 -840 -1340 -820 {lab=pr}
N -1340 -820 -1140 -820 {lab=pr}
N -1140 -820 -1140 -900 {lab=pr}
C {sg13g2_pr/npn13G2.sym} -1320 -200 0 0 {name=QCR model=npn13G2 spiceprefix=X Nx=1}
T {keeps MNR under 1.32 V} -1280 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1340 -200 0 0 {name=l5 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -1300 -200 0 1 {name=l6 sig_type=std_logic lab=vss}
N -1300 -170 -1300 170 {lab=er}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 200 0 0 {name=MNR l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equal to the bias diode, about 100 uA} -1280 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1300 200 0 1 {name=l7 sig_type=std_logic lab=vss}
N -1500 200 -1340 200 {lab=nbias}
N -1300 230 -1300 400 {lab=vss}
T {rsil over rppd} -1140 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -900 0 0 {name=MPS l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1100 -900 0 1 {name=l8 sig_type=std_logic lab=vcc}
N -1100 -1000 -1100 -930 {lab=vcc}
N -1100 -870 -1100 -760 {lab=sa}
N -1100 -760 -1100 -730 {lab=sa}
N -1100 -760 -1140 -760 {lab=sa}
N -1140 -760 -1140 -700 {lab=sa}
C {sg13g2_pr/npn13G2.sym} -1120 -700 0 0 {name=QDS model=npn13G2 spiceprefix=X Nx=1}
T {drop keeps MPS within 1.32 V} -1080 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1100 -700 0 1 {name=l9 sig_type=std_logic lab=vss}
N -1100 -670 -1100 -560 {lab=ta}
N -1100 -560 -1100 -530 {lab=ta}
N -1100 -560 -1140 -560 {lab=ta}
N -1140 -560 -1140 -500 {lab=ta}
N -1100 -560 -940 -560 {lab=ta}
N -940 -560 -940 -500 {lab=ta}
C {sg13g2_pr/npn13G2.sym} -1120 -500 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=7}
T {below QP's current density, so ix scales a little faster than nbias} -1080 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1100 -500 0 1 {name=l10 sig_type=std_logic lab=vss}
N -1100 -470 -1100 -330 {lab=ea}
C {sg13g2_pr/rsil.sym} -1100 -300 0 0 {name=RS w=0.5e-6 l=120e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {0.17 V at tt, +3100 ppm/K} -1080 -240 0 0 0.2 0.2 {}
N -1100 -270 -1100 400 {lab=vss}
C {sg13g2_pr/npn13G2.sym} -920 -500 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -900 -500 0 1 {name=l11 sig_type=std_logic lab=vss}
N -900 -470 -900 -330 {lab=eb}
C {sg13g2_pr/rppd.sym} -900 -300 0 0 {name=RP w=1e-6 l=17.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets ix, about 30 uA at tt} -880 -240 0 0 0.2 0.2 {}
N -900 -270 -900 400 {lab=vss}
C {sg13g2_pr/npn13G2.sym} -920 -700 0 0 {name=QDX model=npn13G2 spiceprefix=X Nx=1}
T {holds QP under 1.6 V at fast} -880 -650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -900 -700 0 1 {name=l12 sig_type=std_logic lab=vss}
N -900 -670 -900 -530 {lab=cx}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -900 0 0 {name=MPX l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -900 -900 0 1 {name=l13 sig_type=std_logic lab=vcc}
N -900 -1000 -900 -930 {lab=vcc}
N -900 -870 -900 -840 {lab=cb}
N -900 -840 -900 -760 {lab=cb}
N -900 -760 -900 -730 {lab=cb}
N -900 -760 -940 -760 {lab=cb}
N -940 -760 -940 -700 {lab=cb}
N -900 -840 -940 -840 {lab=cb}
N -940 -840 -940 -900 {lab=cb}
N -900 -840 -740 -840 {lab=cb}
N -740 -840 -740 -900 {lab=cb}
N -740 -840 -540 -840 {lab=cb}
N -540 -840 -540 -900 {lab=cb}
T {unit} -740 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -900 0 0 {name=MPC l=1u w=6.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.7 ix} -680 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -700 -900 0 1 {name=l14 sig_type=std_logic lab=vcc}
N -700 -1000 -700 -930 {lab=vcc}
N -700 -870 -700 -760 {lab=dp}
N -700 -760 -700 -730 {lab=dp}
N -700 -760 -740 -760 {lab=dp}
N -740 -760 -740 -700 {lab=dp}
C {sg13g2_pr/npn13G2.sym} -720 -700 0 0 {name=QDP model=npn13G2 spiceprefix=X Nx=1}
T {drops keep the pmos within 1.32 V} -680 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -700 -700 0 1 {name=l15 sig_type=std_logic lab=vss}
N -700 -670 -700 -530 {lab=rp}
C {sg13g2_pr/rppd.sym} -700 -500 0 0 {name=RDP w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -700 -470 -700 100 {lab=np}
N -700 100 -700 170 {lab=np}
N -700 100 -740 100 {lab=np}
N -740 100 -740 200 {lab=np}
N -700 100 -600 100 {lab=np}
N -600 100 -600 170 {lab=np}
C {devices/lab_pin.sym} -700 0 0 1 {name=l16 sig_type=std_logic lab=np}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 200 0 0 {name=MDP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -700 200 0 1 {name=l17 sig_type=std_logic lab=vss}
N -700 230 -700 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 200 0 0 {name=MCU l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes a fixed share of nbias, steepens the unit's slope} -580 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -640 200 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -600 200 0 1 {name=l19 sig_type=std_logic lab=vss}
N -600 230 -600 400 {lab=vss}
T {offset} -540 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -900 0 0 {name=MPO l=1u w=8.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.15 ix} -480 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -500 -900 0 1 {name=l20 sig_type=std_logic lab=vcc}
N -500 -1000 -500 -930 {lab=vcc}
N -500 -870 -500 -760 {lab=do}
N -500 -760 -500 -730 {lab=do}
N -500 -760 -540 -760 {lab=do}
N -540 -760 -540 -700 {lab=do}
C {sg13g2_pr/npn13G2.sym} -520 -700 0 0 {name=QDO model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -500 -700 0 1 {name=l21 sig_type=std_logic lab=vss}
N -500 -670 -500 -530 {lab=ro}
C {sg13g2_pr/rppd.sym} -500 -500 0 0 {name=RDO w=0.5e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -500 -470 -500 100 {lab=no}
N -500 100 -500 170 {lab=no}
N -500 100 -540 100 {lab=no}
N -540 100 -540 200 {lab=no}
N -500 100 -400 100 {lab=no}
N -400 100 -400 170 {lab=no}
N -400 100 -340 100 {lab=no}
N -340 100 -340 200 {lab=no}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 200 0 0 {name=MDO l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -500 200 0 1 {name=l22 sig_type=std_logic lab=vss}
N -500 230 -500 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 200 0 0 {name=MCO l=0.5u w=1.77u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {the offset rises faster than the unit} -380 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -440 200 0 0 {name=l23 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -400 200 0 1 {name=l24 sig_type=std_logic lab=vss}
N -400 230 -400 400 {lab=vss}
C {sg13g2_pr/npn13G2.sym} -320 -200 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -340 -200 0 0 {name=l25 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -300 -200 0 1 {name=l26 sig_type=std_logic lab=vss}
N -300 -170 -300 170 {lab=a3}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 200 0 0 {name=MO l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -300 200 0 1 {name=l27 sig_type=std_logic lab=vss}
N -300 230 -300 400 {lab=vss}
N -300 -230 -300 -300 {lab=iband}
N -300 -300 0 -300 {lab=iband}
N 0 -300 300 -300 {lab=iband}
N 300 -300 600 -300 {lab=iband}
N 600 -300 900 -300 {lab=iband}
T {switched units} -40 -1060 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -20 -200 0 0 {name=QC0 model=npn13G2 spiceprefix=X Nx=1}
T {cascode, iband sits near 1.8 V} 20 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l28 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 0 -200 0 1 {name=l29 sig_type=std_logic lab=vss}
N 0 -300 0 -230 {lab=iband}
N 0 -170 0 -100 {lab=a0}
N 0 -100 0 -30 {lab=a0}
N 0 -100 100 -100 {lab=a0}
N 100 -100 100 -30 {lab=a0}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch} 20 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l30 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 0 0 0 1 {name=l31 sig_type=std_logic lab=vss}
N 0 30 0 170 {lab=s0}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=MK0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA bleed holds an off cascode's emitter near 1 V} 120 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 60 0 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 100 0 0 1 {name=l33 sig_type=std_logic lab=vss}
N 100 30 100 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=MI0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 units} 20 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 200 0 0 {name=l34 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 0 200 0 1 {name=l35 sig_type=std_logic lab=vss}
N 0 230 0 400 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 280 -200 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l36 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l37 sig_type=std_logic lab=vss}
N 300 -300 300 -230 {lab=iband}
N 300 -170 300 -100 {lab=a1}
N 300 -100 300 -30 {lab=a1}
N 300 -100 400 -100 {lab=a1}
N 400 -100 400 -30 {lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MS1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 0 0 0 {name=l38 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 300 0 0 1 {name=l39 sig_type=std_logic lab=vss}
N 300 30 300 170 {lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MK1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 0 0 0 {name=l40 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 400 0 0 1 {name=l41 sig_type=std_logic lab=vss}
N 400 30 400 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MI1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {2 units} 320 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 200 0 0 {name=l42 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 300 200 0 1 {name=l43 sig_type=std_logic lab=vss}
N 300 230 300 400 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 580 -200 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l44 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l45 sig_type=std_logic lab=vss}
N 600 -300 600 -230 {lab=iband}
N 600 -170 600 -100 {lab=a2}
N 600 -100 600 -30 {lab=a2}
N 600 -100 700 -100 {lab=a2}
N 700 -100 700 -30 {lab=a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=MS2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 0 0 0 {name=l46 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 600 0 0 1 {name=l47 sig_type=std_logic lab=vss}
N 600 30 600 170 {lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MK2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 0 0 0 {name=l48 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 700 0 0 1 {name=l49 sig_type=std_logic lab=vss}
N 700 30 700 400 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=MI2 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {4 units} 620 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 200 0 0 {name=l50 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 600 200 0 1 {name=l51 sig_type=std_logic lab=vss}
N 600 230 600 400 {lab=vss}
C {devices/lab_pin.sym} -1640 -560 0 0 {name=l52 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -1140 -820 0 1 {name=l53 sig_type=std_logic lab=pr}
C {devices/lab_pin.sym} -1300 -170 0 1 {name=l54 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} -1140 -760 0 0 {name=l55 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -940 -560 0 1 {name=l56 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -1100 -330 0 1 {name=l57 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} -900 -330 0 1 {name=l58 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} -900 -530 0 1 {name=l59 sig_type=std_logic lab=cx}
C {devices/lab_pin.sym} -540 -840 0 1 {name=l60 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} -740 -760 0 0 {name=l61 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -700 -530 0 1 {name=l62 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} -540 -760 0 0 {name=l63 sig_type=std_logic lab=do}
C {devices/lab_pin.sym} -500 -530 0 1 {name=l64 sig_type=std_logic lab=ro}
C {devices/lab_pin.sym} -340 100 0 1 {name=l65 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} -300 170 0 1 {name=l66 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l67 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 0 170 0 1 {name=l68 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l69 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 300 170 0 1 {name=l70 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l71 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 600 170 0 1 {name=l72 sig_type=std_logic lab=s2}
