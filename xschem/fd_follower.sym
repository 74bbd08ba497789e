v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist fd_follower"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=in dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=nbias dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vcc dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {fd_follower} -35 -35 0 0 0.12 0.12 {}
T {in} -35 -26 0 0 0.12 0.12 {}
T {nbias} -35 14 0 0 0.12 0.12 {}
T {out} 18 -26 0 0 0.12 0.12 {}
