v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -1000 0 0 {name=p1 lab=d0p}
C {devices/ipin.sym} -900 -960 0 0 {name=p2 lab=d0n}
C {devices/ipin.sym} -900 -920 0 0 {name=p3 lab=e0p}
C {devices/ipin.sym} -900 -880 0 0 {name=p4 lab=e0n}
C {devices/ipin.sym} -900 -840 0 0 {name=p5 lab=d1p}
C {devices/ipin.sym} -900 -800 0 0 {name=p6 lab=d1n}
C {devices/ipin.sym} -900 -760 0 0 {name=p7 lab=e1p}
C {devices/ipin.sym} -900 -720 0 0 {name=p8 lab=e1n}
C {devices/ipin.sym} -900 -680 0 0 {name=p9 lab=clkp}
C {devices/ipin.sym} -900 -640 0 0 {name=p10 lab=clkn}
C {devices/opin.sym} -900 -600 0 0 {name=p11 lab=upp}
C {devices/opin.sym} -900 -560 0 0 {name=p12 lab=upn}
C {devices/opin.sym} -900 -520 0 0 {name=p13 lab=dnp}
C {devices/opin.sym} -900 -480 0 0 {name=p14 lab=dnn}
C {devices/ipin.sym} -900 -440 0 0 {name=p15 lab=nbias}
C {devices/iopin.sym} -900 -400 0 0 {name=p16 lab=vcc}
C {devices/iopin.sym} -900 -360 0 0 {name=p17 lab=vss}
T {window a: d0 e0 d1, retimed while clkp is high} -900 -1200 0 0 0.2 0.2 {}
T {window b: d1 e1 and the next d0, retimed while clkp is low} -900 -1160 0 0 0.2 0.2 {}
T {up = d xor e (clock late), dn = e xor next d (clock early)} -900 -1120 0 0 0.2 0.2 {}
T {edge followers} -540 -860 0 0 0.3 0.3 {}
N -500 -800 -350 -800 {lab=vcc}
N -350 -800 -200 -800 {lab=vcc}
N -200 -800 -50 -800 {lab=vcc}
C {devices/lab_pin.sym} -500 -800 0 0 {name=l1 sig_type=std_logic lab=vcc}
N -500 -400 -350 -400 {lab=vss}
N -350 -400 -200 -400 {lab=vss}
N -200 -400 -50 -400 {lab=vss}
C {devices/lab_pin.sym} -500 -400 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -520 -700 0 0 {name=QF0 model=npn13G2 spiceprefix=X Nx=1}
T {follower} -640 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -370 -700 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -220 -700 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -70 -700 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
N -500 -800 -500 -730 {lab=vcc}
N -350 -800 -350 -730 {lab=vcc}
N -200 -800 -200 -730 {lab=vcc}
N -50 -800 -50 -730 {lab=vcc}
C {devices/lab_pin.sym} -540 -700 0 0 {name=l3 sig_type=std_logic lab=e0p}
C {devices/lab_pin.sym} -390 -700 0 0 {name=l4 sig_type=std_logic lab=e0n}
C {devices/lab_pin.sym} -240 -700 0 0 {name=l5 sig_type=std_logic lab=e1p}
C {devices/lab_pin.sym} -90 -700 0 0 {name=l6 sig_type=std_logic lab=e1n}
C {devices/lab_pin.sym} -500 -700 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -350 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 -700 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -50 -700 0 1 {name=l10 sig_type=std_logic lab=vss}
N -500 -670 -500 -600 {lab=e0fp}
N -500 -600 -500 -530 {lab=e0fp}
N -350 -670 -350 -600 {lab=e0fn}
N -350 -600 -350 -530 {lab=e0fn}
N -200 -670 -200 -600 {lab=e1fp}
N -200 -600 -200 -530 {lab=e1fp}
N -50 -670 -50 -600 {lab=e1fn}
N -50 -600 -50 -530 {lab=e1fn}
C {devices/lab_pin.sym} -500 -600 0 1 {name=l11 sig_type=std_logic lab=e0fp}
C {devices/lab_pin.sym} -350 -600 0 1 {name=l12 sig_type=std_logic lab=e0fn}
C {devices/lab_pin.sym} -200 -600 0 1 {name=l13 sig_type=std_logic lab=e1fp}
C {devices/lab_pin.sym} -50 -600 0 1 {name=l14 sig_type=std_logic lab=e1fn}
C {sg13g2_pr/rppd.sym} -500 -500 0 0 {name=RF0 w=1e-6 l=22.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {6k, 0.25 mA} -640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -350 -500 0 0 {name=RF1 w=1e-6 l=22.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -200 -500 0 0 {name=RF2 w=1e-6 l=22.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -50 -500 0 0 {name=RF3 w=1e-6 l=22.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -500 -470 -500 -400 {lab=vss}
N -350 -470 -350 -400 {lab=vss}
N -200 -470 -200 -400 {lab=vss}
N -50 -470 -50 -400 {lab=vss}
T {xor gates, a at collector level and b at follower level} 440 -860 0 0 0.3 0.3 {}
C {xschem/pd_gate.sym} 600 -600 0 0 {name=xupa}
T {upa = d0 xor e0} 480 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -670 0 0 {name=l15 sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} 520 -650 0 0 {name=l16 sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l17 sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 520 -610 0 0 {name=l18 sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l19 sig_type=std_logic lab=e0fp}
C {devices/lab_pin.sym} 520 -550 0 0 {name=l20 sig_type=std_logic lab=e0fn}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l21 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 600 -710 0 1 {name=l22 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 -490 0 1 {name=l23 sig_type=std_logic lab=vss}
N 680 -630 720 -630 {lab=upap}
N 720 -630 800 -630 {lab=upap}
N 680 -570 760 -570 {lab=upan}
N 760 -570 800 -570 {lab=upan}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l24 sig_type=std_logic lab=upap}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l25 sig_type=std_logic lab=upan}
C {devices/capa.sym} 720 -660 2 0 {name=C1 value=5f m=1 lvs_ignore=open}
C {devices/capa.sym} 760 -540 0 0 {name=C2 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 720 -690 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -510 0 1 {name=l27 sig_type=std_logic lab=vss}
C {xschem/pd_gate.sym} 600 -300 0 0 {name=xdna}
T {dna = d1 xor e0} 480 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l28 sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 520 -350 0 0 {name=l29 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l30 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 520 -310 0 0 {name=l31 sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l32 sig_type=std_logic lab=e0fp}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l33 sig_type=std_logic lab=e0fn}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 600 -410 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 -190 0 1 {name=l36 sig_type=std_logic lab=vss}
N 680 -330 720 -330 {lab=dnap}
N 720 -330 800 -330 {lab=dnap}
N 680 -270 760 -270 {lab=dnan}
N 760 -270 800 -270 {lab=dnan}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l37 sig_type=std_logic lab=dnap}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l38 sig_type=std_logic lab=dnan}
C {devices/capa.sym} 720 -360 2 0 {name=C3 value=5f m=1 lvs_ignore=open}
C {devices/capa.sym} 760 -240 0 0 {name=C4 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -210 0 1 {name=l40 sig_type=std_logic lab=vss}
C {xschem/pd_gate.sym} 600 0 0 0 {name=xupb}
T {upb = d1 xor e1} 480 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l41 sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l42 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l43 sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l44 sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 520 30 0 0 {name=l45 sig_type=std_logic lab=e1fp}
C {devices/lab_pin.sym} 520 50 0 0 {name=l46 sig_type=std_logic lab=e1fn}
C {devices/lab_pin.sym} 520 70 0 0 {name=l47 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 600 -110 0 1 {name=l48 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 110 0 1 {name=l49 sig_type=std_logic lab=vss}
N 680 -30 720 -30 {lab=upbp}
N 720 -30 800 -30 {lab=upbp}
N 680 30 760 30 {lab=upbn}
N 760 30 800 30 {lab=upbn}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l50 sig_type=std_logic lab=upbp}
C {devices/lab_pin.sym} 800 30 0 1 {name=l51 sig_type=std_logic lab=upbn}
C {devices/capa.sym} 720 -60 2 0 {name=C5 value=5f m=1 lvs_ignore=open}
C {devices/capa.sym} 760 60 0 0 {name=C6 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 90 0 1 {name=l53 sig_type=std_logic lab=vss}
C {xschem/pd_gate.sym} 600 300 0 0 {name=xdnb}
T {dnb = d0 xor e1} 480 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 230 0 0 {name=l54 sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} 520 250 0 0 {name=l55 sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 520 270 0 0 {name=l56 sig_type=std_logic lab=d0n}
C {devices/lab_pin.sym} 520 290 0 0 {name=l57 sig_type=std_logic lab=d0p}
C {devices/lab_pin.sym} 520 330 0 0 {name=l58 sig_type=std_logic lab=e1fp}
C {devices/lab_pin.sym} 520 350 0 0 {name=l59 sig_type=std_logic lab=e1fn}
C {devices/lab_pin.sym} 520 370 0 0 {name=l60 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 600 190 0 1 {name=l61 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 600 410 0 1 {name=l62 sig_type=std_logic lab=vss}
N 680 270 720 270 {lab=dnbp}
N 720 270 800 270 {lab=dnbp}
N 680 330 760 330 {lab=dnbn}
N 760 330 800 330 {lab=dnbn}
C {devices/lab_pin.sym} 800 270 0 1 {name=l63 sig_type=std_logic lab=dnbp}
C {devices/lab_pin.sym} 800 330 0 1 {name=l64 sig_type=std_logic lab=dnbn}
C {devices/capa.sym} 720 240 2 0 {name=C7 value=5f m=1 lvs_ignore=open}
C {devices/capa.sym} 760 360 0 0 {name=C8 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 720 210 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 390 0 1 {name=l66 sig_type=std_logic lab=vss}
T {retiming latches, window a holds while clkp is high and b while it is low} 1140 -860 0 0 0.3 0.3 {}
C {xschem/pd_gate.sym} 1300 -600 0 0 {name=xlupa}
T {latch, tracks on clkn} 1180 -740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l67 sig_type=std_logic lab=upan}
C {devices/lab_pin.sym} 1220 -650 0 0 {name=l68 sig_type=std_logic lab=upap}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l69 sig_type=std_logic lab=upa_ln}
C {devices/lab_pin.sym} 1220 -610 0 0 {name=l70 sig_type=std_logic lab=upa_lp}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l71 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=l72 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l73 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1300 -710 0 1 {name=l74 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1300 -490 0 1 {name=l75 sig_type=std_logic lab=vss}
N 1380 -630 1420 -630 {lab=upa_lp}
N 1420 -630 1500 -630 {lab=upa_lp}
N 1380 -570 1460 -570 {lab=upa_ln}
N 1460 -570 1500 -570 {lab=upa_ln}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l76 sig_type=std_logic lab=upa_lp}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l77 sig_type=std_logic lab=upa_ln}
C {devices/capa.sym} 1420 -660 2 0 {name=C9 value=5f m=1 lvs_ignore=open}
C {devices/capa.sym} 1460 -540 0 0 {name=C10 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1420 -690 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 -510 0 1 {name=l79 sig_type=std_logic lab=vss}
C {xschem/pd_gate.sym} 1300 -300 0 0 {name=xldna}
T {latch, tracks on clkn} 1180 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l80 sig_type=std_logic lab=dnan}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l81 sig_type=std_logic lab=dnap}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l82 sig_type=std_logic lab=dna_ln}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l83 sig_type=std_logic lab=dna_lp}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l84 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l85 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1300 -410 0 1 {name=l87 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l88 sig_type=std_logic lab=vss}
N 1380 -330 1420 -330 {lab=dna_lp}
N 1420 -330 1500 -330 {lab=dna_lp}
N 1380 -270 1460 -270 {lab=dna_ln}
N 1460 -270 1500 -270 {lab=dna_ln}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l89 sig_type=std_logic lab=dna_lp}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l90 sig_type=std_logic lab=dna_ln}
C {devices/capa.sym} 1420 -360 2 0 {name=C11 value=5f m=1 lvs_ignore=open}
C {devices/capa.sym} 1460 -240 0 0 {name=C12 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 -210 0 1 {name=l92 sig_type=std_logic lab=vss}
C {xschem/pd_gate.sym} 1300 0 0 0 {name=xlupb}
T {latch, tracks on clkp} 1180 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l93 sig_type=std_logic lab=upbn}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l94 sig_type=std_logic lab=upbp}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l95 sig_type=std_logic lab=upb_ln}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l96 sig_type=std_logic lab=upb_lp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l97 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l98 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l99 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=l100 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l101 sig_type=std_logic lab=vss}
N 1380 -30 1420 -30 {lab=upb_lp}
N 1420 -30 1500 -30 {lab=upb_lp}
N 1380 30 1460 30 {lab=upb_ln}
N 1460 30 1500 30 {lab=upb_ln}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l102 sig_type=std_logic lab=upb_lp}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l103 sig_type=std_logic lab=upb_ln}
C {devices/capa.sym} 1420 -60 2 0 {name=C13 value=5f m=1 lvs_ignore=open}
C {devices/capa.sym} 1460 60 0 0 {name=C14 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 90 0 1 {name=l105 sig_type=std_logic lab=vss}
C {xschem/pd_gate.sym} 1300 300 0 0 {name=xldnb}
T {latch, tracks on clkp} 1180 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l106 sig_type=std_logic lab=dnbn}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l107 sig_type=std_logic lab=dnbp}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l108 sig_type=std_logic lab=dnb_ln}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l109 sig_type=std_logic lab=dnb_lp}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l110 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l111 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l112 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l113 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l114 sig_type=std_logic lab=vss}
N 1380 270 1420 270 {lab=dnb_lp}
N 1420 270 1500 270 {lab=dnb_lp}
N 1380 330 1460 330 {lab=dnb_ln}
N 1460 330 1500 330 {lab=dnb_ln}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l115 sig_type=std_logic lab=dnb_lp}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l116 sig_type=std_logic lab=dnb_ln}
C {devices/capa.sym} 1420 240 2 0 {name=C15 value=5f m=1 lvs_ignore=open}
C {devices/capa.sym} 1460 360 0 0 {name=C16 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l118 sig_type=std_logic lab=vss}
T {output multiplexers, window a while clkp is high} 1840 -860 0 0 0.3 0.3 {}
C {xschem/pd_gate.sym} 2000 -450 0 0 {name=xmup}
T {mux, a on clkp} 1880 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -520 0 0 {name=l119 sig_type=std_logic lab=upa_ln}
C {devices/lab_pin.sym} 1920 -500 0 0 {name=l120 sig_type=std_logic lab=upa_lp}
C {devices/lab_pin.sym} 1920 -480 0 0 {name=l121 sig_type=std_logic lab=upb_ln}
C {devices/lab_pin.sym} 1920 -460 0 0 {name=l122 sig_type=std_logic lab=upb_lp}
C {devices/lab_pin.sym} 1920 -420 0 0 {name=l123 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1920 -400 0 0 {name=l124 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1920 -380 0 0 {name=l125 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2000 -560 0 1 {name=l126 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2000 -340 0 1 {name=l127 sig_type=std_logic lab=vss}
N 2080 -480 2120 -480 {lab=upp}
N 2120 -480 2200 -480 {lab=upp}
N 2080 -420 2160 -420 {lab=upn}
N 2160 -420 2200 -420 {lab=upn}
C {devices/lab_pin.sym} 2200 -480 0 1 {name=l128 sig_type=std_logic lab=upp}
C {devices/lab_pin.sym} 2200 -420 0 1 {name=l129 sig_type=std_logic lab=upn}
C {devices/capa.sym} 2120 -510 2 0 {name=C17 value=10f m=1 lvs_ignore=open}
C {devices/capa.sym} 2160 -390 0 0 {name=C18 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2120 -540 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 -360 0 1 {name=l131 sig_type=std_logic lab=vss}
C {xschem/pd_gate.sym} 2000 150 0 0 {name=xmdn}
T {mux, a on clkp} 1880 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 80 0 0 {name=l132 sig_type=std_logic lab=dna_ln}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l133 sig_type=std_logic lab=dna_lp}
C {devices/lab_pin.sym} 1920 120 0 0 {name=l134 sig_type=std_logic lab=dnb_ln}
C {devices/lab_pin.sym} 1920 140 0 0 {name=l135 sig_type=std_logic lab=dnb_lp}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l136 sig_type=std_logic lab=clkp}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l137 sig_type=std_logic lab=clkn}
C {devices/lab_pin.sym} 1920 220 0 0 {name=l138 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2000 40 0 1 {name=l139 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2000 260 0 1 {name=l140 sig_type=std_logic lab=vss}
N 2080 120 2120 120 {lab=dnp}
N 2120 120 2200 120 {lab=dnp}
N 2080 180 2160 180 {lab=dnn}
N 2160 180 2200 180 {lab=dnn}
C {devices/lab_pin.sym} 2200 120 0 1 {name=l141 sig_type=std_logic lab=dnp}
C {devices/lab_pin.sym} 2200 180 0 1 {name=l142 sig_type=std_logic lab=dnn}
C {devices/capa.sym} 2120 90 2 0 {name=C19 value=10f m=1 lvs_ignore=open}
C {devices/capa.sym} 2160 210 0 0 {name=C20 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 240 0 1 {name=l144 sig_type=std_logic lab=vss}
