v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist pump_branch"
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
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 -20 -110 -20 -90 {}
L 4 20 -110 20 -90 {}
L 4 0 90 0 110 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=ufp dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ufn dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=dfp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=dfn dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=out dir=out}
B 5 77.5 27.5 82.5 32.5 {name=vctl dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=pd dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ng dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=en dir=in}
B 5 -22.5 -112.5 -17.5 -107.5 {name=vcc dir=inout}
B 5 17.5 -112.5 22.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@name} 65 -105 0 0 0.2 0.2 {}
T {pump_branch} -55 -85 0 0 0.15 0.15 {}
T {ufp} -55 -76 0 0 0.12 0.12 {}
T {ufn} -55 -56 0 0 0.12 0.12 {}
T {dfp} -55 -36 0 0 0.12 0.12 {}
T {dfn} -55 -16 0 0 0.12 0.12 {}
T {pd} -55 4 0 0 0.12 0.12 {}
T {ng} -55 24 0 0 0.12 0.12 {}
T {en} -55 44 0 0 0.12 0.12 {}
T {out} 35 -36 0 0 0.12 0.12 {}
T {vctl} 30 24 0 0 0.12 0.12 {}
