* lane: pads to word, every block of the data path in transistors

.subckt lane rxp rxn band0 band1 band2 pd_en fd_en vf_preset trim_up trim_dn
+ o0 o1 o2 o3 o4 o5 o6 o7 q0 q1 q2 q3 q4 q5 q6 q7 c2g clk_word clk_logic
+ datap datan clkip clkin clkqp clkqn vterm vf vp vi vi_low vi_high
+ vcc_in vcc_clk vcc_pd vcc_fd vcc_dmx vcc_bias vdd_dmx vdd_word vdd_branch vdd_bias vss

xbias nbias vctl vcc_bias vdd_bias vss bias

* front end; the ctle's collectors are the data bus
xrx rxp rxn vterm vcc_in vss rx_input
xctle rxp rxn datap datan nbias vcc_in vss ctle

xcdr datap datan band0 band1 band2 pd_en fd_en vf_preset trim_up trim_dn
+ d0p d0n d1p d1n clkip clkin clkqp clkqn vf vp vi nbias vctl vi_low vi_high
+ vcc_clk vcc_pd vcc_fd vdd_bias vss cdr

xdmx d0p d0n d1p d1n clkip clkin o0 o1 o2 o3 o4 o5 o6 o7 c2g nbias vcc_dmx vdd_dmx vss demux_cml

* cmos side: one branch in transistors
xdiv c2g clk_word clk_logic vdd_dmx vss cmos_clkdiv
xw0 o0 c2g clk_word q0 q1 q2 q3 q4 q5 q6 q7 vdd_word vss cmos_demux8

* the other seven branches as their first stages, on their own supply
xw1 o1 c2g clk_word vdd_branch vss demux8_input
xw2 o2 c2g clk_word vdd_branch vss demux8_input
xw3 o3 c2g clk_word vdd_branch vss demux8_input
xw4 o4 c2g clk_word vdd_branch vss demux8_input
xw5 o5 c2g clk_word vdd_branch vss demux8_input
xw6 o6 c2g clk_word vdd_branch vss demux8_input
xw7 o7 c2g clk_word vdd_branch vss demux8_input
.ends lane

* first stage of cmos_demux8: both clock buffers (M1 to M8) and shift register stage xs1,
* same models and sizes, with s1 left open
.subckt demux8_input din clk clk_word vdd vss
xm1 ck_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm2 ck_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xm3 ck ck_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm4 ck ck_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm5 cw_n clk_word vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xm6 cw_n clk_word vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xm7 cw cw_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
xm8 cw cw_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xs1 din ck s1_n s1 vdd vss cmos_tspc_shift
.ends demux8_input
