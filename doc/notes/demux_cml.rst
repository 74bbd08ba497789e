CML demultiplexer and its clocks
================================

The CML half of the demultiplexer splits each 8 Gb/s sampler output into four
2 Gb/s streams and hands them to the CMOS side. It has three leaves: ``div2``
(8 to 4 and 4 to 2 GHz), ``demux12`` (1:2 at 4 and 2 GHz) and ``cml2cmos`` (the
only crossing from the 2.5 V to the 1.2 V domain).

Every figure below comes from ngspice on the schematic netlists, run with
``python3 -m waira.sim`` on the named deck in ``benches/blocks``. The benches
make ``nbias`` from a diode-connected tail unit fed with 0.3 V over a 3 kohm
rppd, so tail currents follow the sheet resistance as they do with the bias
block. Clocks come from an npn13G2 emitter follower driven with 20 ps edges,
data from collector-level sources with 20 ps edges behind 500 to 560 ohm.

Ports
-----

========  ============  =============================================================
Leaf      Port          Use
========  ============  =============================================================
div2      clkp, clkn    clock in, follower level, toggles on the clkp rising edge
div2      outp, outn    divided clock, follower level (emitter followers included)
demux12   dp, dn        data in, collector level
demux12   clkp, clkn    clock in, follower level
demux12   q0p, q0n      bit at the pins at the clkp rising edge, collector level
demux12   q1p, q1n      bit at the pins at the clkp falling edge, collector level
cml2cmos  inp, inn      collector level only (see the clock path below)
cml2cmos  out           0 to vdd, follows inp
========  ============  =============================================================

Design
------

Every latch is the same CML cell: an npn13G2 data pair and cross pair
(Nx=1) on a clock pair driven at follower level, rppd loads to vcc and a
mirror of the tail unit. The swing is 280 mV rather than 300 mV, so the
settled Vbc of a data or cross transistor stays under 0.3 V at slow_cold.

``div2`` is a master-slave toggle flip-flop with two 0.7 mA latches (400 ohm
loads) and two 0.8 mA emitter followers. Each follower sinks through 875 ohm of
rppd into its MOS tail, which holds the tail drain near 1 V at the fast corner.
One cell serves both divisions.

``demux12`` has five 0.5 mA latches (560 ohm loads). A master-slave pair gives
q0, and a chain of three latches (transparent on clkp high, low, high) gives
q1, so both outputs change just after the clkp rising edge. q1 holds the
earlier bit of the pair. One size serves 4 and 2 GHz.

``cml2cmos`` has an emitter follower on each input into a 3.5k/6.5k rppd
divider. The divider sets the gates of an 8 um nmos pair (0.4 mA tail) with a
pmos mirror load on vdd, followed by two inverters. Because the divider
scales the follower voltage itself, a gate cannot exceed 0.65 of vcc minus Vbe
(1.15 V at fast) even with vdd or nbias off.

Results
-------

============================================  =========  =========  =========  =========
Figure (deck)                                 tt         slow       slow_cold  fast
============================================  =========  =========  =========  =========
div2 supply current, mA (div2_tran)           3.16       2.79       2.73       3.63
div2 8 GHz in, outputs 4 and 2 GHz            yes        yes        yes        yes
div2 11 GHz in, output 5.5 GHz                yes        yes        yes        yes
div2 clock-to-output delay, ps                17         23
div2 output swing at 4 GHz, mVpp              361        329        335        396
demux12 supply current, mA (demux12_tran)     2.66                  2.25       3.04
cml2cmos vcc / vdd current, mA                0.31/0.39  0.27/0.34  0.25/0.32  0.37/0.45
cml2cmos clock duty cycle, %                  54.5       43.8       47.9       58.7
cml2cmos data delay, ps                       226        264        257        197
============================================  =========  =========  =========  =========

The div2 delay is taken from the clock crossing at the follower output of the
bench driver to the 4 GHz crossing. The cml2cmos figures come from
``cml2cmos_tran`` with one cmos_demux8 input (10 fF) on each output. The data
converter is error-free over 12 bits of a 2 Gb/s pattern at every corner.

Device rules
------------

Figures are at the operating point of the transient (peaks while switching in
parentheses), over every device of the cells under test.

============================  ===================  ===================  ==================
Deck, corner                  vce_max_v            vbc_max_v            mos_max_v
============================  ===================  ===================  ==================
div2_tran, slow_cold          1.22 (1.38)          0.280 (0.328)        0.72 (0.74)
div2_tran, fast               1.19 (1.35)          0.310 (0.371)        0.93 (0.95)
demux12_tran, slow_cold       1.22 (1.39)          0.271 (0.337)        0.61 (0.61)
demux12_tran, fast            1.19 (1.36)          0.307 (0.382)        0.82 (0.84)
cml2cmos_tran, slow_cold      1.14                 0.000                1.14 (1.22)
cml2cmos_tran, fast           1.14                 0.000                1.26 (1.29)
============================  ===================  ===================  ==================

The Vbc peaks above 0.3 V last a few picoseconds, when a clock edge steps the
current in a collector. The cml2cmos mos_max_v is the supply across an
inverter. With vdd off it reads 1.14 V at fast, and with nbias off 1.26 V.

Clock phase for the 4 GHz stage
-------------------------------

``demux12_tran`` drives 8 Gb/s data into one demux12 with a 4 GHz clock and
checks q0 and q1 against the pattern at every clock phase of a list (2 to 22
ps and 106 to 122 ps after a data crossing, in 4 ps steps, and 62 ps). Both
outputs feed a demux12 at 2 GHz, whose four outputs are checked too (24 and 20
bits a phase). The data is taken error-free when the clock crossing at the pins
falls in the window below, measured from the data crossing at the pins. The
upper end is the last phase tested, so the hold time is under about 6 ps. The
window applies to both clock edges, since one edge gives q0 and the other q1.

==========  ==================  ==================
Corner      Error-free from     Error-free to
==========  ==================  ==================
tt          7 ps                119 ps or more
slow_cold   11 ps               119 ps or more
fast        7 ps                119 ps or more
==========  ==================  ==================

d1 crosses half an 8 GHz period (62.5 ps) after d0, so one 4 GHz clock that
serves both data demux12 must sit between the two data crossings. A div2
clocked by clk_q (p2) gives edges about 31 ps plus its own delay after clk_i
rising. The samplers change d0 one clock-to-output delay after clk_i rising,
so the clock crosses about 31 ps after d0 and 31 ps before d1 (25% of the bit
on each side). Either div2 output polarity works, because it only decides which
of a pair of bits goes to q0.

Clock for the 2 GHz stage
-------------------------

The four 4 Gb/s streams change just after the 4 GHz rising edge. The 4 to 2
GHz div2 must therefore take the 4 GHz clock inverted (clkp on the 4 GHz
negative output), which places its edges about 125 ps plus the divider delay
after each data change. The bench uses this relation (2 GHz rising 25 ps after
the 4 GHz falling edge) and finds no errors at any tested phase.

Failures and fixes
------------------

Saturation in the latches at 300 mV of swing
    With a 300 mV swing, a data transistor whose base sits at vcc sees 0.3 V of
    Vbc when its collector is low, which is at the limit at slow_cold. The
    loads were cut to 280 mV.

Follower tail drain above 1.32 V
    A MOS tail straight on the div2 follower output would sit at about 1.7 V at
    fast. An rppd of 875 ohm between the follower and its tail drops about 0.7
    V, and the drop tracks the tail current.

Converter too slow at 125 C
    The first converter (4 um pair, 4 um pmos mirror) left the input pair in
    triode at the slow corner, because the pmos diode took about 0.8 V of the
    1.14 V supply. Its output reached only 0.88 V with a 19% duty cycle. An 8
    um pair and 8 um mirror, with the first inverter's threshold raised, gives
    full swing and 44 to 59% duty cycle over the corners.

Clock converter cannot take a follower-level clock
    The div2 output sits one Vbe below collector level, and the converter's
    divider then biases its nmos pair near 0.4 V, where it does not switch. The
    2 GHz clock for the CMOS side must therefore come at collector level, for
    example from a demux12 wired as a toggle (dp on q0n, dn on q0p) on the
    same inverted 4 GHz clock. Its phase against the div2 output is set by its
    start state, so a single divider for both is preferable (a demux12 toggle
    followed by clk_buf for the CML side). The toggle has not been simulated.
