CMOS demultiplexer and word clocks
==================================

The CMOS half of the demultiplexer takes each 2 Gb/s stream from its
``cml2cmos`` and widens it to eight bits at 250 MHz. ``cmos_clkdiv`` divides
the 2 GHz CMOS clock by 8 (``clk_word``) and by 16 (``clk_logic``), and eight
``cmos_demux8`` share ``clk`` and ``clk_word``. ``clk_drv`` makes ``clk``
(net c2g) from two clock converters, and each stream reaches its
``cmos_demux8`` through a ``din_delay``. The leaves are sg13_lv logic on vdd
(``cmos_clkdiv`` and ``cmos_demux8`` true single-phase clock, TSPC), with no
reset.

Every figure below comes from ngspice on the schematic netlists, run with
``python3 -m waira.sim`` on the named deck in ``benches/blocks``. Clock and
data come from ideal 0 to vdd sources with 50 ps edges behind 1 kohm. The
benches run 2 GHz at tt, slow and slow_cold, and 3.5 GHz at fast, the top of
the VCO span.

Ports
-----

===========  ==========  ===========================================================
Leaf         Port        Use
===========  ==========  ===========================================================
cmos_clkdiv  clk         2 GHz in, two inverters (1.5 um of gate)
cmos_clkdiv  clk_word    clk / 8, 50% duty
cmos_clkdiv  clk_logic   clk / 16, every rise meets a clk_word rise
cmos_demux8  din         2 Gb/s in, one TSPC input stage (1.3 um of gate)
cmos_demux8  clk         2 GHz in, two inverters (1.5 um of gate)
cmos_demux8  clk_word    word clock in, two inverters (0.9 um of gate)
cmos_demux8  q0 to q7    static outputs, q0 the earliest bit of the word
clk_drv      a, b        clock converter outputs in opposite phases (3 um of gate each)
clk_drv      out         2 GHz clock to nine clock inputs, in phase with ``a``
din_delay    in          data converter output, two inverters (1.5 um of gate)
din_delay    out         delayed data to a ``cmos_demux8`` ``din``
===========  ==========  ===========================================================

Design
------

``cmos_clkdiv`` is a four-stage Johnson counter (a, b, c, d) on the rising
edge of the buffered ``clk``, and ``clk_word`` is ``a``. A plain Johnson
counter has a second, stray cycle of eight states, so ``b`` takes
a (c + not d) in place of ``a``. Every one of the 32 start states of the five
flip-flops then reaches the working cycle within 24 clk cycles (checked by
enumeration, and in the bench from the stray state 0100). A fifth flip-flop
``f`` toggles on the edge that leaves state 0000, which is the edge on which
``a`` rises, so ``clk_logic`` rises with every second ``clk_word`` rise. Both
outputs leave flip-flops on the same clock through drivers scaled to their
loads.

``cmos_demux8`` is an eight-stage TSPC shift register on ``clk`` and a TSPC
word register on ``clk_word``. The register takes the shift register's oldest
stage into ``q0``. Word alignment is arbitrary, as in any demultiplexer
without framing.

The word register samples the shift register on the ``clk_word`` rise, which
comes one divider delay after a ``clk`` rise. That delay (``delay_ps`` below
plus two inverters in ``cmos_demux8``) is sized so that the word register
samples about the middle of a shift register cycle at every corner. The
integrator should keep the ``clk_word`` load near the bench's (eight
``cmos_demux8`` inputs plus 20 fF of logic clock tree), because this timing
depends on it.

The clock converter's output rises more slowly than it falls, the more so at
slow, where it is high for 39% of the period. The ``ck`` buffer inside
``cmos_demux8`` also rises more slowly than it falls, so with one converter
on c2g the shift register clock was high for only 135 ps of 500 at slow.
``clk_drv`` restores the duty cycle. A second converter takes the divider's
collector outputs in the opposite phase, and each converter drives an input
inverter (2 um pmos, 1 um nmos). A cross-coupled pair at half that strength
ties the two inverter outputs, so both cross between the rising edge of one
converter and the falling edge of the other, and every c2g edge is made from
one edge of each kind. The output inverter (6 um pmos, 3 um nmos) drives the
nine clock inputs, and an equal inverter on the other phase keeps the two
phases' loads equal.

``din`` is sampled on the rise of the internal ``ck``, two inverters after
the ``clk`` pin. The second inverter drives the clock gates of all eight shift
register stages, so ``ck`` rises 118 ps after ``clk`` at tt and about 180 ps
at slow. In ``demux_cml`` the clock converter rises half a 2 GHz period after
the data converters change, and the data must arrive just as late as ``ck``
to be sampled mid-bit. ``din_delay`` is a copy of that clock buffer: the same
two inverters, the second loaded with MOS gates of the area of the eight
stages' clock gates (12.8 um pmos, 9.6 um nmos). The data and the clock then
cross equal CMOS delays, which track each other over process, supply and
temperature.

Schematics
----------

Both leaves are drawn by hand in xschem. Each TSPC flip-flop is a symbol of
its own with ports d, ck, qb and q, where q is qb through a static inverter.
The four flop cells differ only in the stage 3 nmos and the output inverter.

===============  ============  ===============  ==========================================
Cell             Stage 3 nmos  Output inverter  Instances
                 (um)          p / n (um)
===============  ============  ===============  ==========================================
cmos_tspc_clock  0.8           0.6 / 0.3        xa and xf in cmos_clkdiv
cmos_tspc_count  0.6           0.6 / 0.3        xb, xc and xd in cmos_clkdiv
cmos_tspc_shift  0.4           0.6 / 0.3        xs1 to xs8 in cmos_demux8, xs1 in the
                                                lane's demux8_input
cmos_tspc_word   0.6           1 / 0.5          xq0 to xq7 in cmos_demux8
===============  ============  ===============  ==========================================

A flop's inner nets are now hierarchical (``xs1.b`` in place of ``sr1_b``,
``xa.b`` in place of ``fa_b``). The ports and every net between flops keep
their names, so the probes and initial conditions of the benches still hold.

The drawn netlists were compared with the ones written by script before the
redraw, with ``netgen -batch lvs`` and the kit's setup file on the leaf and
its flop cells. Both circuits match uniquely with no property errors (90
devices and 52 nets in cmos_clkdiv, 200 devices and 121 nets in
cmos_demux8). Sorted device lines with the inner nets renamed were also
identical, models, sizes and multiplicities included, and the lane's
demux8_input matched its former flat copy in both checks.

At tt both block benches printed the same figures before and after the
redraw, to every printed digit (schematic, ``python3 -m waira.sim``). The
supply currents are higher than in the tables below, which were run before
the TSPC leakers were added.

================  ======================================================  ==========
Bench             Figures at tt, before and after                         CPU s
                                                                          (before,
                                                                          after)
================  ======================================================  ==========
cmos_clkdiv_tran  ratios 8.000 and 16, no bad or misaligned edge, skew    123, 139
                  -15.08 ps, clk to clk_word 238.67 ps, stray start
                  settles, 194.91 uA
cmos_demux8_tran  0 errors in 80 bits, setup 168.70 ps (0.337 UI), hold   160, 187
                  304.88 ps (0.610 UI), 291.74 uA, cmos_clkdiv 194.06 uA
================  ======================================================  ==========

Results
-------

``cmos_clkdiv_tran.sp`` counts edges after 16 ns and prints the periods in clk
cycles, the worst ``clk_logic`` to ``clk_word`` rise skew and the delay from
the ``clk`` rise to the ``clk_word`` rise. ``clk_word`` carries eight copies of
the ``cmos_demux8`` word clock input, and each output 20 fF. A negative skew
means that ``clk_logic`` rises first.

==========  ======  ==========  ===========  =======  ==========  ==========  =======
Corner      clk     clk_word    clk_logic    skew     clk to      stray       vdd
            (GHz)   (cycles)    (cycles)     (ps)     clk_word    start       (uA)
==========  ======  ==========  ===========  =======  ==========  ==========  =======
tt          2.0     8.000       16.00        -15      239 ps      settles     185
slow        2.0     7.999       16.00        -18      333 ps      settles     171
slow_cold   2.0     7.999       16.00        -16      319 ps      settles     169
fast        3.5     8.000       16.00        -12      180 ps      settles     351
==========  ======  ==========  ===========  =======  ==========  ==========  =======

``cmos_demux8_tran.sp`` runs one ``cmos_demux8`` with a ``cmos_clkdiv`` on a
PRBS7 stream for 56 ns, with the other seven lanes' ``clk`` and ``clk_word``
inputs as loads. It reads every word five clk cycles after the ``clk_word``
rise, aligns the words to the sequence at the offset with the fewest errors,
and measures the time from each word register clock edge back to the last
shift register change (setup) and on to the next one (hold).

==========  ======  ======  ======  ==========  ==========  ============  ============
Corner      clk     bits    errors  setup (UI)  hold (UI)   cmos_demux8   cmos_clkdiv
            (GHz)                                           vdd (uA)      vdd (uA)
==========  ======  ======  ======  ==========  ==========  ============  ============
tt          2.0     80      0       0.33        0.61        258           184
slow        2.0     80      0       0.46        0.46        228           169
slow_cold   2.0     80      0       0.36        0.51        229           169
fast        3.5     144     0       0.40        0.51        468           347
==========  ======  ======  ======  ==========  ==========  ============  ============

``cmos_demux8`` has 200 devices and ``cmos_clkdiv`` 90, the TSPC leakers included. The bench, with about
300 devices, runs at a 10 ps step limit and takes 108 to 173 CPU s a corner
for the whole ngspice run.

Input stage timing
~~~~~~~~~~~~~~~~~~

``cml2cmos_tran.sp`` drives the 2 GHz stage as ``demux_cml`` builds it: a
4 GHz clock at follower level into the 4 to 2 GHz ``div2``, a 4 Gb/s PRBS5
at collector level into one ``demux12`` (with three more ``demux12`` on the
divider as load), both of its outputs through a data converter and a
``din_delay`` into a ``cmos_demux8``, and the two clock converters through
``clk_drv`` into c2g. c2g also carries ``cmos_clkdiv`` and the clock inputs
of six more branches. The bench runs 20 ns at a 4 ps step limit from a 1 us
transient operating point search, at 2 GHz at every corner. From 3 ns on it measures, for each branch
and each ``ck`` rise, the time back to the last ``din`` crossing (setup) and
on to the next (hold), and reads the bit that the input stage took half a
period later against the pattern, 32 bits a branch.

==========  ======  ======  ==========  ==========  ===========  ==========  =====
Corner      bits    errors  setup (ps)  hold (ps)   c2g duty     ck high     CPU s
                                                    (%)          (ps)
==========  ======  ======  ==========  ==========  ===========  ==========  =====
tt          64      0       302         164         51.9         258         789
fast        64      0       276         175         53.3         266         771
==========  ======  ======  ==========  ==========  ===========  ==========  =====

The 4 ps limit is the one the demux bench keeps after its comparison (see the
CML demultiplexer note, step limit), on the same cells and edges. This deck
has not been compared against a finer limit itself. At slow, on the deck as
it was before ``clk_drv`` was added, neither the 1 us transient search nor
Newton with gmin and source stepping found the operating point. The deck has
not been run at slow since, so slow is covered by the demux bench only.

A version of this deck with one converter on c2g and no ``din_delay`` (the
design before the fix) gave 337 ps of setup and 130 ps of hold at tt, c2g high for
54.8% of the period and ``ck`` 118 ps after c2g.

Step limit
----------

``cmos_demux8_tran.sp`` at tt, schematic, with only TMAX changed. CPU seconds
are those ngspice reported with other runs on the machine. The margins are
the setup and hold themselves, so a tenth of them is 16 and 31 ps.

========  ====  ======  ==========  ==========  ============  ============  =====
TMAX      bits  errors  setup (ps)  hold (ps)   cmos_demux8   cmos_clkdiv   CPU s
                                                vdd (uA)      vdd (uA)
========  ====  ======  ==========  ==========  ============  ============  =====
1 ps      80    0       164.62      306.61      258.31        183.77        849
5 ps      80    0       164.72      306.94      258.35        183.81        241
10 ps     80    0       162.65      305.68      258.44        183.90        173
20 ps     80    0       163.65      307.69      258.62        184.17        128
50 ps     80    0       162.77      309.87      259.05        184.79        84
========  ====  ======  ==========  ==========  ============  ============  =====

Every figure agrees with the 1 ps run within a tenth of its margin up to
50 ps. The bench takes each shift register change at the first output point
after it, so its setup and hold resolve no better than the step near an edge,
and above 10 ps that step could exceed the 16 ps allowed. The bench keeps
10 ps, where setup moved by 2.0 ps, and its results above were run at 10 ps.

Design failures
---------------

The divider first ran on the falling edge of ``clk``. Its output delay (about
260 ps at tt) then put the word register edge 0.5 UI plus that delay after the
shift register changed, so the register sampled on the next change. The
divider was moved to the rising edge, where the same delay lands near
mid-cycle.

With the divider on the rising edge, the word register had 0.21 UI of hold at
slow. Two more inverters in the shift register's clock path fixed the hold,
but moved the ``din`` sampling point onto the ``din`` transitions, which gave
21 errors in 80 bits at slow. They were removed, and the margin was set by
the width of the divider's last TSPC stage instead (0.8 um).

At slow_cold ``clk_logic`` stopped toggling. The toggle loop of ``f`` closed
from its dynamic stage 3 output through a transmission gate straight into its
own input, so a new input pulled the first stage down before the second
stage had finished discharging. The loop now goes through two static
inverters, and the correction gate of ``b`` takes static inputs for the same
reason.

At slow_cold the word register's setup fell to 0.14 UI with 3 errors in 80
bits, because the shift register's rising and falling outputs were 200 ps
apart. The stage 3 nmos of the shift register flip-flops went from 0.6 to
0.4 um, which narrows that spread and lowers the clock load.

The demux bench's operating point failed at slow_cold, because the TSPC
dynamic nodes float with the clock low. The bench sets ``rshunt=1e12``.

In the full 1:64 bench at slow, 136 of 512 bits were wrong, spread over every
branch and word, while o0 to o7 were right. Two causes were found, in this
order.

The input stage sampled late in the bit. In a 200 UI run of that deck at slow
with the internal nodes saved, ``din`` of each cmos_demux8 changed 58 to 65 ps
after ``ck`` rose (129 to 163 ps at tt), and a one-bit pulse on ``din`` that
ended that soon after the edge was lost. ``ck`` comes 179 ps after c2g at slow
(120 ps at tt), and the data had no matching delay. The block bench cannot
show this, because its ideal sources place the ``din`` changes near the
clock's falling edge. ``din_delay`` was added. In the demux bench at slow
(4 ps step limit, 1647 CPU s) the input stages then had 258 ps of setup and
234 ps of hold (worst of the eight branches), and sampled at each ``ck`` rise
the 616 bits on o0 to o7 were right, yet 165 of the 512 word bits were wrong,
again at every branch and word position.

The shift register clock was too short. One converter held c2g high for 198
ps of the 500 ps period at slow, and the ``ck`` buffer, which also rises more
slowly than it falls, left ``ck`` high for 132 to 139 ps in that run. The
TSPC stages after the input stage evaluate while ``ck`` is high, and this was
the one difference from the block bench, which runs at slow without errors on
a clock with 50% duty cycle. ``clk_drv`` restores the duty cycle.
With ``clk_drv`` and ``din_delay`` the demux bench at slow (4 ps step limit)
found 0 errors in 512 bits. c2g was high for 228 ps on average and ``ck``
for 199 to 208 ps, and the input stages had 347 ps of setup and 146 ps of
hold (worst of the eight branches), more than the 25% of the period (125 ps)
that each retiming stage must keep. At tt it found 0 errors in 512 bits with
299 ps of setup and 163 ps of hold.

With ``clk_drv`` in place, neither transient search found the demux bench's
operating point at slow, nor did Newton with gmin or source stepping,
because the cross pair has a balanced solution that ngspice cannot leave.
The bench now holds the pair's ``n1`` at vdd for the operating point only,
as it holds the dividers. At slow the two transient searches still fail
(after 48 and 45 CPU s), and Newton with dynamic gmin stepping then finds
it. At tt the 1 us transient search finds it after the 300 ns one fails
(59 CPU s).

Once the bias block made vctl follow the pmos threshold, all four searches
failed at slow in a clean-clone CI run (each stopped at the bias block's
npn, xbias.xq1, with the time step too small), as the whole lane's had done
at 125 C. The demux bench now starts above 100 C with the 50 ps
pseudo-transient that the lane uses there (lane note).

With the clock stopped low, as at the lane's operating point, both stage-2
nmos of a TSPC flop whose x node is low are off, and the node between them
(then ``fa_b`` in cmos_clkdiv and ``sr1_b`` in cmos_demux8) leaked to -85 mV at
fast. That put 1.346 V across the upper nmos against the 1.32 V rule
(mos_stress, clean-clone CI of 8ad5b8b). Every TSPC stage of both leaves,
and the first-stage copies of the other seven branches in the lane, now
carry a long nmos (w=0.15u, l=2u, gate on vdd) from that node to vss. It
conducts a few uA against the precharge pmos while the clock is low, and in
the evaluate phase it lies in parallel with the clock nmos. The lane's
operating point at fast (lane_op deck with the 200 ps start, schematic,
scratch run) then gave 1.260 V, the supply, on xlane.xcdr.xfdp.xmid4p, and
cmos_clkdiv_tran at fast still divided by 8 and 16 at 3.5 GHz with no bad
edge (idd 367 uA).
