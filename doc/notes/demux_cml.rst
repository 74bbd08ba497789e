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

Schematics
----------

The three leaves are drawn by hand in xschem. The six switching transistors
of a latch (data, cross and clock pairs) form the leaf ``cml_latch_core``,
placed twice in ``div2`` and five times in ``demux12``. Its loads and tail are
drawn beside each instance, because they set the latch's swing and current. A
latch's emitter nets are therefore hierarchical (``xm.ed`` and ``xm.ex`` in
``div2``, ``xa.ed`` to ``xe.ex`` in ``demux12``), and every other net keeps its
name. ``cml_latch_core`` must be listed with ``div2`` and ``demux12`` wherever
a cell list names them.

The flattened netlists of the drawn leaves were compared with those of the
earlier sheets, which a script had written, with ``netgen -batch lvs`` and the
kit's netgen setup. All three match uniquely with no property error (24
devices in div2, 45 in demux12, 15 in cml2cmos), and a sorted list of device
lines with the emitter nets renamed is identical for each. ``div2_tran``,
``demux12_tran`` and ``cml2cmos_tran`` at tt (schematic) printed every figure
unchanged, to the six digits printed, before and after the redraw. The other
corners were not rerun.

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
demux12 supply current, mA (demux12_tran)     2.68                  2.27       3.08
cml2cmos vcc / vdd current, mA                0.31/0.39  0.27/0.34  0.25/0.32  0.37/0.45
cml2cmos clock duty cycle, %                  54.5       43.8       47.9       58.7
cml2cmos data delay, ps                       226        264        257        197
============================================  =========  =========  =========  =========

The div2 delay is taken from the clock crossing at the follower output of the
bench driver to the 4 GHz crossing. The cml2cmos figures come from an
earlier version of ``cml2cmos_tran``, with ideal collector-level sources and
one cmos_demux8 input (10 fF) on each output. The current deck drives the
converters from the real 2 GHz stage and loads them as ``demux_cml`` does
(see the CMOS demultiplexer note, input stage timing). At tt it gives 0.31 mA
of vcc and 0.39 mA of vdd current, 54.5% clock duty cycle and 179 ps of data
delay, and it has not been run at the other corners yet. The data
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
demux12_tran, fast            1.19 (1.36)          0.307 (0.383)        0.82 (0.84)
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

Full 1:64 bench
---------------

``python3 -m waira.bench demux`` (``make demux CORNER=...``) runs the whole
demultiplexer in transistors at one corner: the lane's ``clk_buf`` on an 8 GHz
sine at collector level behind 50 ohm, the two data samplers, ``demux_cml``
from ``spice/demux.sp``, ``cmos_clkdiv`` and eight ``cmos_demux8``, with
``bias`` making ``nbias``. PRBS31 at 16 Gb/s, at collector level with 20 ps
edges behind 50 ohm, starts 0.5 ns into the run. Its bit boundaries reach the
sampler pins half a UI from the clkip crossings (clk_buf delays clkip by
6.5 to 7.1 ps and the source delays the data by 1.0 ps at tt). Both div2 and
the cross pair of ``clk_drv`` are held for the operating point only.

Every clk_word falling edge from 9 ns after the first bit reads the 64-bit
word. The CML tree delivers each group of eight bits on o7, o3, o5, o1, o6,
o2, o4, o0 (earliest first), and each cmos_demux8 puts eight of its stream's
bits in time order on q0 to q7. Eight words (512 bits) are compared with the
pattern at the alignment with the fewest errors, so the transient stops
41.8 ns after its start. The latency is the time from the start of the first
compared bit at the source to the read of its word. Supply currents are
averaged from the first word read to the last (``idd`` feeds the ten
converters, ``clk_drv``, the eight ``din_delay`` and cmos_clkdiv, ``idd_word``
the eight cmos_demux8). The input stage setup and hold are the worst over the
eight branches, from 4 ns after the first bit on, of the time from a ``din``
crossing to the next ``ck`` rise inside its cmos_demux8 and from that rise to
the next ``din`` crossing. The bench
does not wait for the 24 clk cycles that cmos_clkdiv may need from an
arbitrary start state, so a late start would show as errors in the first
words.

==========  ======  ====  ======  =======  =====  =====  ======  ======  ========  ======
Corner      errors  bits  word    latency  setup  hold   icc     idd     idd_word  CPU s
                          offset  (ns)     (ps)   (ps)   (mA)    (mA)    (mA)
==========  ======  ====  ======  =======  =====  =====  ======  ======  ========  ======
slow        0       512   48      7.20     347    146    37.03   4.08    1.85      1727
tt          0       512   48      6.98     299    163    44.40   4.86    2.11      1889
==========  ======  ====  ======  =======  =====  =====  ======  ======  ========  ======

slow_cold and fast have not been run with ``clk_drv`` and ``din_delay``.
Before them, with one clock converter on c2g, the bench found 0 errors at tt
(1205 CPU s), slow_cold (1529) and fast (2174), and 136 at slow (1416), where
the cmos_demux8 lost bits (see the CMOS demultiplexer note, design failures).
In a 200 UI run of that deck at slow (4 ps, every internal stream saved), the
samplers, both demux12 levels and o0 to o7 read at the c2g rising edge were
error-free over 160 bits.

Run time
~~~~~~~~

Each Newton iteration of this deck (9503 equations, 1696 sg13_lv devices
and 268 npn13G2) costs about 25 ms, four fifths of it in loading the device
models, so the number of time points sets the cost. A 100 UI run at tt with a
1 ps limit spent 268 CPU s in the operating point (``optran 0 0 0 200p 1u 0``,
10583 iterations) and 671 CPU s in 8.3 ns of transient (8342 points, 3.2
iterations each). The former 1100 UI run would have needed about 100 CPU
minutes.

The bench now runs 41.8 ns at a 4 ps limit (11100 points at tt, 12097 at
fast) after the benches' shorter search (``optran 0 0 0 1n 300n 0``, about
40 CPU s). It takes 20 CPU minutes at tt and 25 at slow_cold. At slow and
fast the short search fails (after 44 and 52 CPU s, at fast with the NaN
described below) and the 1 us search takes over, which brings slow to 24 and
fast to 36 CPU minutes. All four are
above the 15 minutes aimed for. The CPU times were taken with other
simulations on the machine, and two runs at tt that differed only in the
data phase took 1205 and 1426 CPU s. The 512 bits and the tree's 6.9 ns
latency fix the run length, and 5 ps does not run (below), so a shorter bench
needs fewer devices or fewer iterations a point.

With ``clk_drv`` and ``din_delay`` the bench took 1727 CPU s at slow, of which
93 went to the two transient searches that failed before Newton found the
operating point, and 1889 at tt, of which 59 went to the failed 300 ns
search. No cheaper step limit was measured for it. ``idd`` rose from 3.98 to
4.86 mA at tt, for the second clock converter, ``clk_drv`` and the eight
``din_delay`` together.

At fast the present bench took 2096 CPU-s (2122 s of wall time, one ngspice
run with about eight others on the machine, 12104 time points). The 300 ns
search in 1 ns steps now finds the operating point there at the first try.
Newton, gmin stepping and source stepping all failed on this deck at fast
within about two minutes (that run was stopped in the pseudo-transient that
follows them), and 300 ns in 200 ps steps found the operating point in
127 CPU-s, so the 1 ns search stays first. Its figures were 0 errors in 512
bits, word offset 48, latency 6.83 ns, setup 278.2 ps, hold 174.6 ps, icc
53.91 mA, idd 5.88 mA and idd_word 2.83 mA.

The words are read from 9 ns after the first bit, 1.8 ns after the longest
latency of the corners. Cut at the stop times that a first read at 8 or
7.5 ns would give (40.8 and 40.3 ns against 41.8 ns), the same fast run reads
the same eight words and every figure above is unchanged, which would save
about 4% of the transient. A waveform cut short is not a run that stopped
there, and tt was not measured, so the bench keeps 9 ns.

Step limit
~~~~~~~~~~

Runs of 400 UI (27 ns) of this bench at tt, schematic, from one operating
point (``optran 0 0 0 200p 100n 0``), with only TMAX changed and every
internal stream saved. Their data source then sent its first 31 bits (all
ones) as a 2 ns ramp, so the figures are taken from 4.5 ns on. Setup is the
time from a data crossing to the next sampling clock crossing at the stage's
pins, hold the time from it to the next data crossing, and eye the smallest
differential data at the clock crossings, each the worst over the run. The
sampler data was then 9 ps from its next crossing at the clock edge, the
tightest margin in the tree (the phase has since been centred). The crossing
shift is the largest difference from the 1 ps run over every crossing of the
data, clocks, CML streams, o0 to o7, c2g and clk_word.

=====  ======  =====  ===========  ============  =============  ==============  =========  ========
TMAX   points  CPU s  sampler      4 GHz stage   2 GHz stage    cmos din        word reg.  crossing
                      hold, eye    setup, eye    hold, eye      setup, hold     setup      shift
=====  ======  =====  ===========  ============  =============  ==============  =========  ========
1 ps   27347   2087   8.94, 164.3  71.37, 304.4  115.88, 331.1  217.61, 250.37  121.12     0
2 ps   13858   1162   8.86, 163.0  71.35, 304.3  115.80, 333.4  217.55, 250.42  121.11     0.23
3 ps   9322    1029   8.84, 162.0  71.46, 298.6  115.72, 333.2  217.48, 250.39  121.08     0.57
4 ps   7085    839    8.81, 161.5  71.57, 292.5  115.83, 328.3  217.53, 250.23  121.07     1.01
=====  ======  =====  ===========  ============  =============  ==============  =========  ========

Times are in ps and eyes in mV. Every bit decision of every stage, all five
words read and the supply currents (within 0.03%) agree with the 1 ps run up
to 4 ps. The largest shift at 4 ps (1.0 ps, at the 2 GHz stage inputs) is a
hundredth of that stage's margin, and the sampler's data and clock crossings
moved by 0.05 and 0.22 ps against its 8.9 ps. The 4 GHz eye fell by 4%. The
bench therefore keeps 4 ps.

The runs at 5 and 10 ps stopped at 42 and 52 ps. ngspice reports a NaN in
the temperature limiting of an npn13G2 (the thermal node of the self-heating
model) and stops with timestep too small, naming the clock converter's
follower. With ``rshunt=1e12``, alone
or with KLU or with ``abstol=1e-10``, 5 ps passes the start and stops the same
way at 2.73 ns. This is a convergence failure, not a loss of accuracy.

The block bench ``demux12_tran.sp`` was compared the same way at tt. It had
no TMAX, so ``tran 0.5p`` capped every step at 0.5 ps.

========  =====  ===============  ==========  ==========  =======  ========
TMAX      CPU s  window at pins   data pin    clock pin   demux12  vce peak
                 (ps)             delay (ps)  delay (ps)  (mA)     (V)
========  =====  ===============  ==========  ==========  =======  ========
0.5 ps    375    7.12 to 119.12   4.764       1.881       2.658    1.305
1 ps      189    7.12 to 119.12   4.769       1.890       2.668    1.305
2 ps      139    7.14 to 119.15   4.781       1.926       2.683    1.301
5 ps      80     7.08 to 119.08   4.876       1.957       2.724    1.272
========  =====  ===============  ==========  ==========  =======  ========

Every clock phase gave the same errors at every limit, and 10 ps stopped at
0.99 ns with timestep too small. At 5 ps the Vce peak
falls by 34 mV, more than a tenth of its 0.3 V margin to the 1.6 V limit, so
the bench keeps 2 ps, and the demux12 figures above come from it.

Operating point
~~~~~~~~~~~~~~~

The benches' 300 ns search in 1 ns steps (``optran 0 0 0 1n 300n 0``) costs
40 CPU s on this deck at tt against 283 for ``optran 0 0 0 200p 1u 0``. From
the same deck it lands within 6 nV of the long search on every CML, bias and
output node (nbias within 0.1 nV) and within 0.05 uK on every thermal node,
and every logic level and latch state agrees. The 544 nodes (device-internal
ones included) that differ by more than 1 mV, by up to 0.11 V, all lie inside
the TSPC gates of cmos_clkdiv and cmos_demux8. They float while the clock is
static and are set by the first clock edges. A 100 ns search in 200 ps steps
left nbias 0.48 mV low and the thermal nodes up to 0.16 K off.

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
