* vco covered range: band code 0 with vf 0.2 V under vctl, then code 7 with vf 0.2 V over it

.param bits=0 dvf=-0.2

* the blocks around the vco are not drawn, so their schematics come in here
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/band_dac.spice
.include $ROOT/build/xschem/clk_buf.spice
.include $ROOT/build/xschem/fd.spice
.include $ROOT/build/xschem/fd_follower.spice
.include $ROOT/build/xschem/cml_quad.spice
.include $ROOT/build/xschem/fd_and.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
xbias nbias vctl vcc vdd 0 bias
vb0 b0 0 {bits*vdd}
vb1 b1 0 {bits*vdd}
vb2 b2 0 {bits*vdd}
vvf vf vctl {dvf}
vvp vp vctl 0
vvi vi vctl 0

* the ring's lane loads: both clock buffers and the frequency detector
vdp dp 0 {vcc}
vdn dn 0 {vcc-0.3}
xvco vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vcc 0 vco
xband b0 b1 b2 iband nbias vcc vdd 0 band_dac
xbufi p0p p0n cip cin nbias vcc 0 clk_buf
xbufq p2p p2n cqp cqn nbias vcc 0 clk_buf
xfd p0p p0n p1p p1n p2p p2n p3p p3n dp dn fup fun fdp fdn nbias vcc 0 fd

* the operating point is the ring's balanced state, so a short pull on one output starts it
ikick p0p 0 pulse(0 1m 0 2p 2p 20p 1)

* trap and 3 ps as the model bench's band runs, which measured them against finer limits
.option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=trap

.control
tran 1p 2n 0 3p
meas tran low_first when v(cip)=v(cin) rise=1 td=0.5n
meas tran low_last when v(cip)=v(cin) rise=4 td=0.5n
let vco_low_ghz = 3e-9 / (low_last - low_first)
print vco_low_ghz

alterparam bits=1
alterparam dvf=0.2
reset
tran 1p 2n 0 3p
meas tran high_first when v(cip)=v(cin) rise=1 td=0.5n
meas tran high_last when v(cip)=v(cin) rise=4 td=0.5n
let vco_high_ghz = 3e-9 / (high_last - high_first)
print vco_high_ghz
.endc

.end
