v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist count_slice"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -90 40 -90 {}
L 4 40 -90 40 90 {}
L 4 40 90 -40 90 {}
L 4 -40 90 -40 -90 {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 -70 60 -70 {}
L 4 40 -50 60 -50 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 40 30 60 30 {}
L 4 40 50 60 50 {}
L 4 40 70 60 70 {}
L 4 -20 -110 -20 -90 {}
L 4 20 -110 20 -90 {}
L 4 0 90 0 110 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=evp dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=evn dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=coarse_en dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=rst dir=in}
B 5 57.5 -72.5 62.5 -67.5 {name=c0 dir=out}
B 5 57.5 -52.5 62.5 -47.5 {name=c1 dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=c2 dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=c3 dir=out}
B 5 57.5 7.5 62.5 12.5 {name=f0 dir=out}
B 5 57.5 27.5 62.5 32.5 {name=f1 dir=out}
B 5 57.5 47.5 62.5 52.5 {name=f2 dir=out}
B 5 57.5 67.5 62.5 72.5 {name=f3 dir=out}
B 5 -62.5 27.5 -57.5 32.5 {name=nbias dir=in}
B 5 -22.5 -112.5 -17.5 -107.5 {name=vcc dir=inout}
B 5 17.5 -112.5 22.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@name} 45 -105 0 0 0.2 0.2 {}
T {count_slice} -35 -85 0 0 0.15 0.15 {}
T {evp} -35 -56 0 0 0.12 0.12 {}
T {evn} -35 -36 0 0 0.12 0.12 {}
T {coarse_en} -35 -16 0 0 0.12 0.12 {}
T {rst} -35 4 0 0 0.12 0.12 {}
T {nbias} -35 24 0 0 0.12 0.12 {}
T {c0} 22 -76 0 0 0.12 0.12 {}
T {c1} 22 -56 0 0 0.12 0.12 {}
T {c2} 22 -36 0 0 0.12 0.12 {}
T {c3} 22 -16 0 0 0.12 0.12 {}
T {f0} 22 4 0 0 0.12 0.12 {}
T {f1} 22 24 0 0 0.12 0.12 {}
T {f2} 22 44 0 0 0.12 0.12 {}
T {f3} 22 64 0 0 0.12 0.12 {}
