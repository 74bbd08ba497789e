v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -900 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -900 -860 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -900 -820 0 0 {name=p3 lab=clkp}
C {devices/ipin.sym} -900 -780 0 0 {name=p4 lab=clkn}
C {devices/ipin.sym} -900 -740 0 0 {name=p5 lab=code0}
C {devices/ipin.sym} -900 -700 0 0 {name=p6 lab=code1}
C {devices/ipin.sym} -900 -660 0 0 {name=p7 lab=code2}
C {devices/ipin.sym} -900 -620 0 0 {name=p8 lab=code3}
C {devices/ipin.sym} -900 -580 0 0 {name=p9 lab=code4}
C {devices/ipin.sym} -900 -540 0 0 {name=p10 lab=code5}
C {devices/opin.sym} -900 -500 0 0 {name=p11 lab=qp}
C {devices/opin.sym} -900 -460 0 0 {name=p12 lab=qn}
C {devices/ipin.sym} -900 -420 0 0 {name=p13 lab=nbias}
C {devices/iopin.sym} -900 -380 0 0 {name=p14 lab=vcc}
C {devices/iopin.sym} -900 -340 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -900 -300 0 0 {name=p16 lab=vss}
T {tracks while clkp is low, holds while it is high} -900 -1000 0 0 0.2 0.2 {}
T {threshold (code - 31.5) x 6.25 mV, offset binary} -900 -960 0 0 0.2 0.2 {}
T {latch} -40 -860 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 0 -800 0 0 {name=l1 sig_type=std_logic lab=vcc}
N 0 -800 200 -800 {lab=vcc}
N 0 -800 0 -730 {lab=vcc}
N 200 -800 200 -730 {lab=vcc}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=RM1 w=4e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {128 ohm, as the data sampler's master} 20 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=RM2 w=4e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -670 0 -430 {lab=qp}
N 200 -670 200 -430 {lab=qn}
C {sg13g2_pr/npn13G2.sym} -20 -400 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l2 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 0 -400 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 -400 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l4 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 200 -400 0 1 {name=l5 sig_type=std_logic lab=vss}
T {track pair, split tails} 40 -470 0 0 0.2 0.2 {}
N 0 -370 0 -330 {lab=e_n}
N 0 -330 100 -330 {lab=e_n}
N 0 -330 0 -230 {lab=e_n}
N 200 -370 200 -270 {lab=e_p}
N 100 -270 200 -270 {lab=e_p}
N 200 -270 200 -230 {lab=e_p}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=RE w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 1 kohm, twice the static step, since the emitter charge halves it once clocked} 120 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -20 -200 0 0 {name=QM5 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l6 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 0 -200 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 -200 0 0 {name=QM6 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l8 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l9 sig_type=std_logic lab=vss}
T {clock pairs, follower level} 40 -250 0 0 0.2 0.2 {}
N 0 -170 0 -30 {lab=t_n}
N 200 -170 200 -120 {lab=t_p}
N 200 -120 200 -30 {lab=t_p}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MT2 l=0.5u w=4u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 0 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=MT1 l=0.5u w=4u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 160 0 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 200 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {1 mA each, half the master's 19 units} 40 60 0 0 0.2 0.2 {}
N 0 30 0 100 {lab=vss}
N 0 100 200 100 {lab=vss}
N 200 30 200 100 {lab=vss}
C {devices/lab_pin.sym} 200 100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 -400 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 440 -430 0 1 {name=l15 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l16 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l17 sig_type=std_logic lab=vss}
T {hold pair} 460 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 620 -400 0 0 {name=QM4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 640 -430 0 1 {name=l18 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l19 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
N 440 -370 440 -330 {lab=m_eh}
N 440 -330 640 -330 {lab=m_eh}
N 640 -370 640 -330 {lab=m_eh}
N 440 -330 440 -230 {lab=m_eh}
N 640 -330 640 -230 {lab=m_eh}
C {sg13g2_pr/npn13G2.sym} 420 -200 0 0 {name=QM7 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l21 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l23 sig_type=std_logic lab=t_p}
C {sg13g2_pr/npn13G2.sym} 620 -200 0 0 {name=QM8 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l24 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 640 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -170 0 1 {name=l26 sig_type=std_logic lab=t_n}
C {devices/capa.sym} 800 -700 0 0 {name=CM1 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 800 -730 0 0 {name=l27 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 -700 0 0 {name=CM2 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l29 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l30 sig_type=std_logic lab=vss}
T {threshold DAC, each bit steers its units into t_n when set and into t_p when clear} 1200 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l100 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l102 sig_type=std_logic lab=vdd}
N 1220 -630 1220 -680 {lab=vdd}
N 1220 -570 1220 -530 {lab=cb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l103 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l104 sig_type=std_logic lab=vss}
N 1220 -470 1220 -420 {lab=vss}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l106 sig_type=std_logic lab=t_n}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l107 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MSP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l109 sig_type=std_logic lab=t_p}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l110 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l111 sig_type=std_logic lab=vss}
N 1220 -170 1220 -100 {lab=u0}
N 1420 -170 1420 -100 {lab=u0}
N 1220 -100 1420 -100 {lab=u0}
N 1220 -100 1220 -30 {lab=u0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MU0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit of 12 uA, an eighth of a tail unit} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l112 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l113 sig_type=std_logic lab=vss}
N 1220 30 1220 100 {lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l120 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -680 0 1 {name=l122 sig_type=std_logic lab=vdd}
N 1720 -630 1720 -680 {lab=vdd}
N 1720 -570 1720 -530 {lab=cb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l123 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l124 sig_type=std_logic lab=vss}
N 1720 -470 1720 -420 {lab=vss}
C {devices/lab_pin.sym} 1720 -420 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l126 sig_type=std_logic lab=t_n}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l127 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l129 sig_type=std_logic lab=t_p}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l130 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l131 sig_type=std_logic lab=vss}
N 1720 -170 1720 -100 {lab=u1}
N 1920 -170 1920 -100 {lab=u1}
N 1720 -100 1920 -100 {lab=u1}
N 1720 -100 1720 -30 {lab=u1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MU1 l=0.5u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l132 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l133 sig_type=std_logic lab=vss}
N 1720 30 1720 100 {lab=vss}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l140 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -680 0 1 {name=l142 sig_type=std_logic lab=vdd}
N 2220 -630 2220 -680 {lab=vdd}
N 2220 -570 2220 -530 {lab=cb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -500 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l143 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 2220 -500 0 1 {name=l144 sig_type=std_logic lab=vss}
N 2220 -470 2220 -420 {lab=vss}
C {devices/lab_pin.sym} 2220 -420 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l146 sig_type=std_logic lab=t_n}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l147 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l149 sig_type=std_logic lab=t_p}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l150 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l151 sig_type=std_logic lab=vss}
N 2220 -170 2220 -100 {lab=u2}
N 2420 -170 2420 -100 {lab=u2}
N 2220 -100 2420 -100 {lab=u2}
N 2220 -100 2220 -30 {lab=u2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MU2 l=0.5u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l152 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l153 sig_type=std_logic lab=vss}
N 2220 30 2220 100 {lab=vss}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l160 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2720 -600 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l162 sig_type=std_logic lab=vdd}
N 2720 -630 2720 -680 {lab=vdd}
N 2720 -570 2720 -530 {lab=cb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -500 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=l163 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2720 -500 0 1 {name=l164 sig_type=std_logic lab=vss}
N 2720 -470 2720 -420 {lab=vss}
C {devices/lab_pin.sym} 2720 -420 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l166 sig_type=std_logic lab=t_n}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l167 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -200 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -230 0 1 {name=l169 sig_type=std_logic lab=t_p}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l170 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 2920 -200 0 1 {name=l171 sig_type=std_logic lab=vss}
N 2720 -170 2720 -100 {lab=u3}
N 2920 -170 2920 -100 {lab=u3}
N 2720 -100 2920 -100 {lab=u3}
N 2720 -100 2720 -30 {lab=u3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MU3 l=0.5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l172 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l173 sig_type=std_logic lab=vss}
N 2720 30 2720 100 {lab=vss}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -600 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l180 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 3220 -600 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -680 0 1 {name=l182 sig_type=std_logic lab=vdd}
N 3220 -630 3220 -680 {lab=vdd}
N 3220 -570 3220 -530 {lab=cb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -500 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=l183 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 3220 -500 0 1 {name=l184 sig_type=std_logic lab=vss}
N 3220 -470 3220 -420 {lab=vss}
C {devices/lab_pin.sym} 3220 -420 0 1 {name=l185 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=MSN4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l186 sig_type=std_logic lab=t_n}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l187 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -200 0 0 {name=MSP4 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -230 0 1 {name=l189 sig_type=std_logic lab=t_p}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=l190 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=l191 sig_type=std_logic lab=vss}
N 3220 -170 3220 -100 {lab=u4}
N 3420 -170 3420 -100 {lab=u4}
N 3220 -100 3420 -100 {lab=u4}
N 3220 -100 3220 -30 {lab=u4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MU4 l=0.5u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l192 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l193 sig_type=std_logic lab=vss}
N 3220 30 3220 100 {lab=vss}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -600 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 -600 0 0 {name=l200 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3720 -600 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 -680 0 1 {name=l202 sig_type=std_logic lab=vdd}
N 3720 -630 3720 -680 {lab=vdd}
N 3720 -570 3720 -530 {lab=cb5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -500 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 -500 0 0 {name=l203 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3720 -500 0 1 {name=l204 sig_type=std_logic lab=vss}
N 3720 -470 3720 -420 {lab=vss}
C {devices/lab_pin.sym} 3720 -420 0 1 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -200 0 0 {name=MSN5 l=0.13u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 -230 0 1 {name=l206 sig_type=std_logic lab=t_n}
C {devices/lab_pin.sym} 3680 -200 0 0 {name=l207 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3720 -200 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -200 0 0 {name=MSP5 l=0.13u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3920 -230 0 1 {name=l209 sig_type=std_logic lab=t_p}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l210 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 3920 -200 0 1 {name=l211 sig_type=std_logic lab=vss}
N 3720 -170 3720 -100 {lab=u5}
N 3920 -170 3920 -100 {lab=u5}
N 3720 -100 3920 -100 {lab=u5}
N 3720 -100 3720 -30 {lab=u5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 0 0 0 {name=MU5 l=0.5u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l212 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l213 sig_type=std_logic lab=vss}
N 3720 30 3720 100 {lab=vss}
C {devices/lab_pin.sym} 3720 100 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -600 0 0 {name=l31 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 200 -600 0 1 {name=l32 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l33 sig_type=std_logic lab=e_n}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l34 sig_type=std_logic lab=e_p}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l35 sig_type=std_logic lab=t_n}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l36 sig_type=std_logic lab=t_p}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l37 sig_type=std_logic lab=m_eh}
C {devices/lab_pin.sym} 1220 -550 0 1 {name=l115 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l116 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 1720 -550 0 1 {name=l135 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l136 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 2220 -550 0 1 {name=l155 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l156 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 2720 -550 0 1 {name=l175 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l176 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 3220 -550 0 1 {name=l195 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 3420 -100 0 1 {name=l196 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 3720 -550 0 1 {name=l215 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 3920 -100 0 1 {name=l216 sig_type=std_logic lab=u5}
