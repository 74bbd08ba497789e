v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cmos_tspc_shift"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=d dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=ck dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=qb dir=out}
B 5 57.5 7.5 62.5 12.5 {name=q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {tspc} -35 -45 0 0 0.15 0.15 {}
T {shift} -35 30 0 0 0.12 0.12 {}
T {d} -35 -16 0 0 0.12 0.12 {}
T {ck} -35 4 0 0 0.12 0.12 {}
T {qb} 22 -16 0 0 0.12 0.12 {}
T {q} 28 4 0 0 0.12 0.12 {}
