v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -600 0 0 {name=p100 lab=nbias}
C {devices/opin.sym} -400 -560 0 0 {name=p101 lab=vctl}
C {devices/iopin.sym} -400 -520 0 0 {name=p102 lab=vcc}
C {devices/iopin.sym} -400 -480 0 0 {name=p103 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p104 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vr2}
T {vdd/4 divider} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l3 sig_type=std_logic lab=vr2}
C {devices/lab_pin.sym} 240 30 0 0 {name=l4 sig_type=std_logic lab=vr1}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R3 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=vr1}
C {devices/lab_pin.sym} 480 30 0 0 {name=l6 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R4 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 720 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R5 w=2e-6 l=23.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l9 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 960 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {3k sets 100 uA, same type as the loads} 990 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R6 w=0.5e-6 l=62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {amplifier tail about 20 uA} 1230 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=amp_a}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {error pair} 30 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 230 0 1 {name=l17 sig_type=std_logic lab=amp_out}
C {devices/lab_pin.sym} 220 200 0 0 {name=l18 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 260 170 0 1 {name=l19 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 260 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l21 sig_type=std_logic lab=amp_a}
C {devices/lab_pin.sym} 460 200 0 0 {name=l22 sig_type=std_logic lab=amp_a}
C {devices/lab_pin.sym} 500 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {mirror load} 510 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l25 sig_type=std_logic lab=amp_out}
C {devices/lab_pin.sym} 700 200 0 0 {name=l26 sig_type=std_logic lab=amp_a}
C {devices/lab_pin.sym} 740 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M5 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l29 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 940 200 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 980 170 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {tail} 990 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M7 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l37 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} -20 400 0 0 {name=l38 sig_type=std_logic lab=amp_out}
C {devices/lab_pin.sym} 20 370 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {wide for slow corner} 30 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=M8 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 430 0 1 {name=l41 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 400 0 0 {name=l42 sig_type=std_logic lab=amp_out}
C {devices/lab_pin.sym} 260 370 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M9 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 1 {name=l45 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 460 400 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {one tail unit, diode} 510 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 430 0 0 {name=l50 sig_type=std_logic lab=amp_out}
T {dominant pole} 750 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 400 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 0 {name=l51 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 960 430 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R7 w=1e-6 l=20.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l53 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l54 sig_type=std_logic lab=vref_ctl}
T {with R10, 0.79 of vcc - Vsg(MDV)} 1230 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R8 w=4e-6 l=24.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l55 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 0 630 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=16 spiceprefix=X}
C {devices/lab_pin.sym} 240 570 0 0 {name=l57 sig_type=std_logic lab=vctl_zero}
C {devices/lab_pin.sym} 240 630 0 0 {name=l58 sig_type=std_logic lab=vss}
T {output pole, 4 ohm zero} 270 530 0 0 0.2 0.2 {}
T {1 mA standing load} 30 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 480 600 0 0 {name=R9 w=10e-6 l=4.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 570 0 0 {name=l59 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 480 630 0 0 {name=l60 sig_type=std_logic lab=vctl_zero}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=R10 w=1e-6 l=75.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l61 sig_type=std_logic lab=vref_ctl}
C {devices/lab_pin.sym} 720 630 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 600 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l63 sig_type=std_logic lab=vref_ctl}
C {devices/lab_pin.sym} 960 630 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=ctl_gate}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=vref_ctl}
C {devices/lab_pin.sym} 20 830 0 1 {name=l67 sig_type=std_logic lab=ctl_tail}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {vctl error pair} 30 730 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 800 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 770 0 1 {name=l69 sig_type=std_logic lab=ctl_sense}
C {devices/lab_pin.sym} 220 800 0 0 {name=l70 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 260 830 0 1 {name=l71 sig_type=std_logic lab=ctl_tail}
C {devices/lab_pin.sym} 260 800 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 800 0 0 {name=R11 w=1e-6 l=11.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 480 770 0 0 {name=l73 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 830 0 0 {name=l74 sig_type=std_logic lab=ctl_gate}
T {drop equals the pass gate drive} 510 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=R12 w=1e-6 l=11.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 770 0 0 {name=l75 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 720 830 0 0 {name=l76 sig_type=std_logic lab=ctl_sense}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=M10 l=0.5u w=4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l77 sig_type=std_logic lab=ctl_tail}
C {devices/lab_pin.sym} 940 800 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 980 830 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 800 0 1 {name=l80 sig_type=std_logic lab=vss}
T {four units} 990 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M11 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l81 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l82 sig_type=std_logic lab=ctl_gate}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l83 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l84 sig_type=std_logic lab=vcc}
T {pass device, vds under 1 V} 1230 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MDV l=1u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l85 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l86 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l87 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l88 sig_type=std_logic lab=vcc}
T {weak inversion at 80 uA, so vctl follows the pmos threshold of the varactors} 1480 330 0 0 0.2 0.2 {}
