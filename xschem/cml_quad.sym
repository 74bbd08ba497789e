v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cml_quad"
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
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 0 90 0 110 {}
L 4 40 90 40 110 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=ap dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=an dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=bp dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=bn dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=sp dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=sn dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=outp dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=outn dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=t dir=inout}
B 5 37.5 107.5 42.5 112.5 {name=vss dir=inout}
T {@name} 65 -105 0 0 0.2 0.2 {}
T {cml_quad} -55 -85 0 0 0.15 0.15 {}
T {ap} -55 -76 0 0 0.12 0.12 {}
T {an} -55 -56 0 0 0.12 0.12 {}
T {bp} -55 -36 0 0 0.12 0.12 {}
T {bn} -55 -16 0 0 0.12 0.12 {}
T {sp} -55 24 0 0 0.12 0.12 {}
T {sn} -55 44 0 0 0.12 0.12 {}
T {outp} 28 -36 0 0 0.12 0.12 {}
T {outn} 28 24 0 0 0.12 0.12 {}
T {t} -4 72 0 0 0.12 0.12 {}
