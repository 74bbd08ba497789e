* cdr: half-rate oscillator-based clock and data recovery

.subckt cdr dp dn band0 band1 band2 pd_en fd_en vf_preset trim_up trim_dn
+ d0p d0n d1p d1n clkip clkin clkqp clkqn vf vp vi nbias vctl vi_low vi_high
+ vcc_clk vcc_pd vcc_fd vdd vss

* samplers: data on clk_i and clk_ib, edges on clk_q and clk_qb
xsd0 dp dn clkip clkin d0p d0n nbias vcc_pd vss sampler
xsd1 dp dn clkin clkip d1p d1n nbias vcc_pd vss sampler
xse0 dp dn clkqp clkqn e0p e0n nbias vcc_pd vss sampler
xse1 dp dn clkqn clkqp e1p e1n nbias vcc_pd vss sampler

* phase path
xpd d0p d0n e0p e0n d1p d1n e1p e1n clkip clkin upp upn dnp dnn nbias vcc_pd vss alexander_pd
xpump upp upn dnp dnn pd_en vp vi vctl nbias vcc_pd vdd vss pump

* oscillator and clocks
xvco vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vcc_clk vss vco
xband band0 band1 band2 iband nbias vcc_clk vdd vss band_dac
xbufi p0p p0n clkip clkin nbias vcc_clk vss clk_buf
xbufq p2p p2n clkqp clkqn nbias vcc_clk vss clk_buf

* frequency path
xfd p0p p0n p1p p1n p2p p2n p3p p3n dp dn fupp fupn fdnp fdnn nbias vcc_fd vss fd
xfdp fupp fupn fdnp fdnn fd_en trim_up trim_dn vf vctl nbias vcc_fd vdd vss vf_preset fd_pump

* vi window flags, powered with the frequency detector
xvimon vi vctl vi_low vi_high nbias vcc_fd vdd vss vi_mon
.ends cdr
