v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -1200 0 0 {name=p1 lab=upp}
C {devices/ipin.sym} -700 -1160 0 0 {name=p2 lab=upn}
C {devices/ipin.sym} -700 -1120 0 0 {name=p3 lab=dnp}
C {devices/ipin.sym} -700 -1080 0 0 {name=p4 lab=dnn}
C {devices/ipin.sym} -700 -1040 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -700 -1000 0 0 {name=p6 lab=vp}
C {devices/iopin.sym} -700 -960 0 0 {name=p7 lab=vi}
C {devices/iopin.sym} -700 -920 0 0 {name=p8 lab=vctl}
C {devices/ipin.sym} -700 -880 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} -300 -700 0 1 {name=p10 lab=vcc}
C {devices/iopin.sym} -700 -840 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 200 0 1 {name=p12 lab=vss}
T {each branch: pmos source of Icp, sink 1 on unless up, sink 2 on with dn} -700 -1320 0 0 0.2 0.2 {}
T {dumped current goes to vctl, so vctl carries the same current either way} -700 -1280 0 0 0.2 0.2 {}
N -300 -700 0 -700 {lab=vcc}
N 0 -700 250 -700 {lab=vcc}
N 250 -700 500 -700 {lab=vcc}
N 500 -700 750 -700 {lab=vcc}
N 750 -700 1000 -700 {lab=vcc}
N 1000 -700 2000 -700 {lab=vcc}
N -300 200 600 200 {lab=vss}
N 600 200 1200 200 {lab=vss}
T {input followers} -60 -780 0 0 0.3 0.3 {}
C {xschem/pump_follower.sym} 0 -500 0 0 {name=xf0}
T {follower to switch level} 40 -600 0 0 0.2 0.2 {}
C {xschem/pump_follower.sym} 250 -500 0 0 {name=xf1}
C {xschem/pump_follower.sym} 500 -500 0 0 {name=xf2}
C {xschem/pump_follower.sym} 750 -500 0 0 {name=xf3}
C {xschem/pump_follower.sym} 1000 -500 0 0 {name=xfr}
T {replica of a high switch base} 1040 -600 0 0 0.2 0.2 {}
N 0 -700 0 -560 {lab=vcc}
N 250 -700 250 -560 {lab=vcc}
N 500 -700 500 -560 {lab=vcc}
N 750 -700 750 -560 {lab=vcc}
N 1000 -700 1000 -560 {lab=vcc}
C {devices/lab_pin.sym} -60 -500 0 0 {name=l1 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 190 -500 0 0 {name=l2 sig_type=std_logic lab=upn}
C {devices/lab_pin.sym} 440 -500 0 0 {name=l3 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 690 -500 0 0 {name=l4 sig_type=std_logic lab=dnn}
C {devices/lab_pin.sym} 940 -500 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 60 -500 0 1 {name=l6 sig_type=std_logic lab=ufp}
C {devices/lab_pin.sym} 310 -500 0 1 {name=l7 sig_type=std_logic lab=ufn}
C {devices/lab_pin.sym} 560 -500 0 1 {name=l8 sig_type=std_logic lab=dfp}
C {devices/lab_pin.sym} 810 -500 0 1 {name=l9 sig_type=std_logic lab=dfn}
C {devices/lab_pin.sym} 1060 -500 0 1 {name=l10 sig_type=std_logic lab=rf}
N 0 -440 0 -420 {lab=vss}
N 250 -440 250 -420 {lab=vss}
N 500 -440 500 -420 {lab=vss}
N 750 -440 750 -420 {lab=vss}
N 1000 -440 1000 -420 {lab=vss}
C {devices/lab_pin.sym} 0 -420 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 250 -420 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -420 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 750 -420 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -420 0 1 {name=l15 sig_type=std_logic lab=vss}
T {enable} 1200 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -560 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en inverter} 1320 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -440 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -500 0 0 {name=l16 sig_type=std_logic lab=en}
N 1200 -500 1240 -500 {lab=en}
N 1240 -560 1240 -500 {lab=en}
N 1240 -500 1240 -440 {lab=en}
N 1240 -560 1260 -560 {lab=en}
N 1240 -440 1260 -440 {lab=en}
N 1300 -530 1300 -500 {lab=enb}
N 1300 -500 1300 -470 {lab=enb}
C {devices/lab_pin.sym} 1300 -500 0 1 {name=l17 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1300 -590 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -560 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -440 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -410 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -560 0 0 {name=MTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nbias to the pump mirrors} 1440 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -560 2 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -560 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1600 -560 0 1 {name=l23 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1500 -560 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -560 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 1500 -590 1500 -620 {lab=nbias}
N 1560 -590 1560 -620 {lab=nbias}
N 1500 -620 1560 -620 {lab=nbias}
C {devices/lab_pin.sym} 1500 -620 0 0 {name=l26 sig_type=std_logic lab=nbias}
N 1500 -530 1500 -500 {lab=ng}
N 1560 -530 1560 -500 {lab=ng}
N 1500 -500 1560 -500 {lab=ng}
N 1560 -500 1700 -500 {lab=ng}
N 1700 -500 1700 -470 {lab=ng}
C {devices/lab_pin.sym} 1700 -500 0 1 {name=l27 sig_type=std_logic lab=ng}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -440 0 0 {name=MTD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off: gates to vss} 1720 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 -440 0 0 {name=l28 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1700 -440 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -410 0 1 {name=l30 sig_type=std_logic lab=vss}
T {pmos reference} 1900 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -600 0 0 {name=MPD l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nwell at vcc} 2020 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -600 0 1 {name=l31 sig_type=std_logic lab=vcc}
N 2000 -700 2000 -630 {lab=vcc}
N 2000 -570 2000 -540 {lab=pd}
N 2000 -540 2000 -510 {lab=pd}
N 1960 -600 1940 -600 {lab=pd}
N 1940 -600 1940 -540 {lab=pd}
N 1940 -540 2000 -540 {lab=pd}
C {devices/lab_pin.sym} 2000 -540 0 1 {name=l32 sig_type=std_logic lab=pd}
C {sg13g2_pr/npn13G2.sym} 1980 -480 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
T {cascode at switch level, so sinks and reference match} 2160 -510 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1960 -480 0 0 {name=l33 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 2000 -480 0 1 {name=l34 sig_type=std_logic lab=vss}
N 2000 -450 2000 -400 {lab=rce}
N 2000 -400 2100 -400 {lab=rce}
C {devices/lab_pin.sym} 2000 -420 0 0 {name=l35 sig_type=std_logic lab=rce}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -370 0 0 {name=MR l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half unit, 50 uA} 1880 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1960 -370 0 0 {name=l36 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -340 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -430 0 1 {name=MUR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off: emitters to vdd, so the cascodes and switches cut the mirror leakage} 2160 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2140 -430 0 1 {name=l39 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2100 -430 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -460 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {branches into vp and vi} 440 -280 0 0 0.3 0.3 {}
C {xschem/pump_branch.sym} 600 0 0 0 {name=xvp}
C {xschem/pump_branch.sym} 1200 0 0 0 {name=xvi}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l42 sig_type=std_logic lab=ufp}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l43 sig_type=std_logic lab=ufn}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l44 sig_type=std_logic lab=dfp}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l45 sig_type=std_logic lab=dfn}
C {devices/lab_pin.sym} 520 10 0 0 {name=l46 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l47 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 520 50 0 0 {name=l48 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 680 30 0 1 {name=l49 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 580 -110 0 0 {name=l50 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 600 110 600 200 {lab=vss}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l52 sig_type=std_logic lab=ufp}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l53 sig_type=std_logic lab=ufn}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l54 sig_type=std_logic lab=dfp}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=l55 sig_type=std_logic lab=dfn}
C {devices/lab_pin.sym} 1120 10 0 0 {name=l56 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l57 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l58 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l59 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1180 -110 0 0 {name=l60 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 1200 110 1200 200 {lab=vss}
T {loop filter} 1460 -280 0 0 0.3 0.3 {}
N 680 -30 740 -30 {lab=vp}
N 740 -30 740 -200 {lab=vp}
N 740 -200 1700 -200 {lab=vp}
N 1700 -200 1850 -200 {lab=vp}
N 1700 -200 1700 -30 {lab=vp}
N 1850 -200 1850 -30 {lab=vp}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l62 sig_type=std_logic lab=vp}
N 1280 -30 1500 -30 {lab=vi}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l63 sig_type=std_logic lab=vi}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CI model=cap_cmim w=70.7e-6 l=70.7e-6 m=4 spiceprefix=X}
T {Ci 30 pF} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RP w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rp 2k, twice the PRBS hold of 1k while the jitter transfer peak stays low at slow} 1500 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1850 0 0 0 {name=CP model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
T {Cp 77 fF, so Rp Cp with the ring's vp gates stays near 0.2 ns} 1500 140 0 0 0.2 0.2 {}
N 1500 30 1700 30 {lab=vctl}
N 1700 30 1850 30 {lab=vctl}
C {devices/lab_pin.sym} 1850 30 0 1 {name=l64 sig_type=std_logic lab=vctl}
