* demux_cml: 1:8 CML demultiplexer, 16 Gb/s in two 8 Gb/s streams to eight 2 Gb/s CMOS streams

.subckt demux_cml d0p d0n d1p d1n clkip clkin o0 o1 o2 o3 o4 o5 o6 o7 c2g nbias vcc vdd vss

* d1 is retimed onto clk_i so both streams change on the clk_i rising edge
xrt d1p d1n clkip clkin r1p r1n nbias vcc vss sampler

* clocks: each divider takes the opposite edge of its source, so it samples mid-bit
xdiv4 clkin clkip c4p c4n k4p k4n nbias vcc vss div2
xdiv2 c4n c4p c2p c2n k2p k2n nbias vcc vss div2

* 8 Gb/s to 4 Gb/s
xa d0p d0n c4p c4n a0p a0n a1p a1n nbias vcc vss demux12
xb r1p r1n c4p c4n b0p b0n b1p b1n nbias vcc vss demux12

* 4 Gb/s to 2 Gb/s
xa0 a0p a0n c2p c2n s0p s0n s1p s1n nbias vcc vss demux12
xa1 a1p a1n c2p c2n s2p s2n s3p s3n nbias vcc vss demux12
xb0 b0p b0n c2p c2n s4p s4n s5p s5n nbias vcc vss demux12
xb1 b1p b1n c2p c2n s6p s6n s7p s7n nbias vcc vss demux12

* to cmos; the clock is taken at collector level and inverted, so it samples mid-bit
xc0 s0p s0n conv0 nbias vcc vdd vss cml2cmos
xc1 s1p s1n conv1 nbias vcc vdd vss cml2cmos
xc2 s2p s2n conv2 nbias vcc vdd vss cml2cmos
xc3 s3p s3n conv3 nbias vcc vdd vss cml2cmos
xc4 s4p s4n conv4 nbias vcc vdd vss cml2cmos
xc5 s5p s5n conv5 nbias vcc vdd vss cml2cmos
xc6 s6p s6n conv6 nbias vcc vdd vss cml2cmos
xc7 s7p s7n conv7 nbias vcc vdd vss cml2cmos

* each cmos_demux8 clocks its input stage through a two-inverter buffer, so every data bit is
* delayed by a replica of that buffer and reaches the stage as late as the clock does
xd0 conv0 o0 vdd vss din_delay
xd1 conv1 o1 vdd vss din_delay
xd2 conv2 o2 vdd vss din_delay
xd3 conv3 o3 vdd vss din_delay
xd4 conv4 o4 vdd vss din_delay
xd5 conv5 o5 vdd vss din_delay
xd6 conv6 o6 vdd vss din_delay
xd7 conv7 o7 vdd vss din_delay

* the converter rises more slowly than it falls (39% high at slow), so a second converter takes the
* other phase and clk_drv sets each c2g edge midway between a rising and a falling converter edge
xcc k2n k2p c2a nbias vcc vdd vss cml2cmos
xcb k2p k2n c2b nbias vcc vdd vss cml2cmos
xdrv c2a c2b c2g vdd vss clk_drv
.ends demux_cml
