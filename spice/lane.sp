* lane: pads to word, every block of the data path in transistors

.subckt lane rxp rxn band0 band1 band2 pd_en fd_en trim_up trim_dn
+ o0 o1 o2 o3 o4 o5 o6 o7 q0 q1 q2 q3 q4 q5 q6 q7 c2g clk_word clk_logic
+ datap datan clkip clkin clkqp clkqn vterm vf vp vi
+ vcc_in vcc_clk vcc_pd vcc_fd vcc_dmx vcc_bias vdd_dmx vdd_word vdd_bias vss

xbias nbias vctl vcc_bias vdd_bias vss bias

* front end; the ctle's collectors are the data bus
xrx rxp rxn vterm vcc_in vss rx_input
xctle rxp rxn datap datan nbias vcc_in vss ctle

xcdr datap datan band0 band1 band2 pd_en fd_en trim_up trim_dn
+ d0p d0n d1p d1n clkip clkin clkqp clkqn vf vp vi nbias vctl
+ vcc_clk vcc_pd vcc_fd vdd_bias vss cdr

xdmx d0p d0n d1p d1n clkip clkin o0 o1 o2 o3 o4 o5 o6 o7 c2g nbias vcc_dmx vdd_dmx vss demux_cml

* cmos side: one branch in transistors, the other seven as the load of a branch input
xdiv c2g clk_word clk_logic vdd_dmx vss cmos_clkdiv
xw0 o0 c2g clk_word q0 q1 q2 q3 q4 q5 q6 q7 vdd_word vss cmos_demux8
.ends lane
