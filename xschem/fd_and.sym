v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist fd_and"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 70 -60 70 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=ep dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=en dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=xp dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=xn dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=out}
B 5 77.5 27.5 82.5 32.5 {name=outn dir=out}
B 5 -82.5 67.5 -77.5 72.5 {name=nbias dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=vcc dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@name} 65 -105 0 0 0.2 0.2 {}
T {fd_and} -55 -85 0 0 0.15 0.15 {}
T {ep} -55 -76 0 0 0.12 0.12 {}
T {en} -55 -56 0 0 0.12 0.12 {}
T {xp} -55 -16 0 0 0.12 0.12 {}
T {xn} -55 4 0 0 0.12 0.12 {}
T {nbias} -55 64 0 0 0.12 0.12 {}
T {outp} 28 -36 0 0 0.12 0.12 {}
T {outn} 28 24 0 0 0.12 0.12 {}
