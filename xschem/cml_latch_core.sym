v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cml_latch_core"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -40 -80 -40 -60 {}
L 4 40 -80 40 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=dp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=dn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=clkb dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=qp dir=out}
B 5 37.5 -82.5 42.5 -77.5 {name=qn dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=tail dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {cml_latch_core} -55 -55 0 0 0.15 0.15 {}
T {dp} -55 -46 0 0 0.12 0.12 {}
T {dn} -55 -26 0 0 0.12 0.12 {}
T {clk} -55 14 0 0 0.12 0.12 {}
T {clkb} -55 34 0 0 0.12 0.12 {}
T {qp} -47 -45 0 0 0.12 0.12 {}
T {qn} 33 -45 0 0 0.12 0.12 {}
T {tail} -30 44 0 0 0.12 0.12 {}
T {vss} 12 44 0 0 0.12 0.12 {}
