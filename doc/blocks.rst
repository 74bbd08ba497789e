Blocks and ports
================

Every leaf is one xschem schematic in ``xschem/``. Its ports are the pins of the
table below, in that order, because the hand-written levels in ``spice/``
instantiate the leaves by position. ``make netlists`` writes each leaf as a
``.subckt`` into ``build/xschem``.

Signal levels
-------------

======================  ===============================================================
Level                   Definition
======================  ===============================================================
collector (data)        CML at vcc: high vcc, low vcc - 0.3 V, 600 mVppd differential.
                        The load is 300 mV over the tail current. A stage driven at
                        collector level keeps Vbc at or under 0.3 V.
follower (clock)        a collector-level signal one npn13G2 emitter follower lower,
                        about vcc - 1.0 V common mode, 600 mVppd. Every clock input of a
                        CML block takes this level.
control                 vf, vp and vi are single-ended voltages near vctl (about 1.6 V),
                        each with a usable travel of vctl +/- 0.2 V.
cmos                    0 to vdd (1.2 V), sg13_lv devices only.
======================  ===============================================================

Tails and bias
--------------

CML tails are sg13_lv_nmos mirrors of the bias block's reference on ``nbias``.
One unit is ``w=4u l=0.5u ng=2`` and sinks 100 uA with 0.3 V or more across it,
so a 3 mA tail is the unit with ``m=30``. A tail's drain must stay below
1.32 V at every corner. The bias block makes the reference current as a voltage
over an rppd resistor, so tails follow the sheet resistance of the loads and the
CML swing stays constant.

Phases
------

The ring's stage outputs p0 to p3 are 45 degrees apart at 8 GHz, p(k+1) later
than pk, and the negative outputs carry the phases 180 degrees further.
clk_i is p0 and clk_q is p2 through clk_buf. Data samplers take clk_i (d0) and
its complement (d1), edge samplers clk_q (e0) and its complement (e1), so e0
falls halfway between d0 and d1, 0.5 UI after d0.

``up`` means that the VCO must run faster. The phase detector asserts up when
the clock is late (e0 equals d1), and the frequency detector when the VCO is
slower than half the bit rate. Every control port raises the frequency as its
voltage rises.

Leaf ports
----------

=============  ==============================================================================  ==========================================
Leaf           Ports, in order                                                                 Notes
=============  ==============================================================================  ==========================================
rx_input       padp padn vterm vcc vss                                                         50 ohm rppd per side to vterm, ESD, pad
ctle           inp inn outp outn nbias vcc vss                                                 outputs at collector level (the data bus)
sampler        dp dn clkp clkn qp qn nbias vcc vss                                             master-slave, samples on clkp rising
alexander_pd   d0p d0n e0p e0n d1p d1n e1p e1n clkp clkn upp upn dnp dnn nbias vcc vss         clk is clk_i, for retiming
pump           upp upn dnp dnn en vp vi vctl nbias vcc vdd vss                                 Icp into vp (Rp, Cp to vctl) and vi (Ci)
vco            vf vp vi iband vctl p0p p0n p1p p1n p2p p2n p3p p3n nbias vcc vss               iband is the band DAC's sink
band_dac       b0 b1 b2 iband nbias vcc vdd vss                                                b* at cmos level
clk_buf        inp inn outp outn nbias vcc vss                                                 collector level in, follower level out
fd             p0p p0n p1p p1n p2p p2n p3p p3n dp dn upp upn dnp dnn nbias vcc vss             d from the data bus, up/dn event pulses
fd_pump        upp upn dnp dnn en trim_up trim_dn vf vctl nbias vcc vdd vss vf_preset          If into Cf, en, trims and preset at cmos level
div2           clkp clkn outp outn ocp ocn nbias vcc vss                                       follower level in and out, oc at collector level
demux12        dp dn clkp clkn q0p q0n q1p q1n nbias vcc vss                                   q0 is the bit taken on the clkp rising edge
cml2cmos       inp inn out nbias vcc vdd vss                                                   collector level in, cmos out
cmos_demux8    din clk clk_word q0 q1 q2 q3 q4 q5 q6 q7 vdd vss                                q0 holds the earliest bit
cmos_clkdiv    clk clk_word clk_logic vdd vss                                                  2 GHz in, 250 and 125 MHz out
cmos_tspc_*    d ck qb q vdd vss                                                               TSPC flops of cmos_clkdiv and cmos_demux8
bias           nbias vctl vcc vdd vss                                                          reference current and control reference
=============  ==============================================================================  ==========================================
