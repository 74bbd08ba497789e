v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist johnson4"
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
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 40 30 60 30 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=clk dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=rst dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=q0 dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=q1 dir=out}
B 5 57.5 7.5 62.5 12.5 {name=q2 dir=out}
B 5 57.5 27.5 62.5 32.5 {name=q3 dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {johnson4} -35 -45 0 0 0.15 0.15 {}
T {clk} -35 -16 0 0 0.12 0.12 {}
T {rst} -35 4 0 0 0.12 0.12 {}
T {q0} 22 -36 0 0 0.12 0.12 {}
T {q1} 22 -16 0 0 0.12 0.12 {}
T {q2} 22 4 0 0 0.12 0.12 {}
T {q3} 22 24 0 0 0.12 0.12 {}
