CMOS demultiplexer and word clocks
==================================

The CMOS half of the demultiplexer takes each 2 Gb/s stream from its
``cml2cmos`` and widens it to eight bits at 250 MHz. ``cmos_clkdiv`` divides
the 2 GHz CMOS clock by 8 (``clk_word``) and by 16 (``clk_logic``), and eight
``cmos_demux8`` share ``clk`` and ``clk_word``. Both leaves are sg13_lv
true single-phase clock (TSPC) logic on vdd, with no reset.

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

``din`` is sampled two inverter delays after the ``clk`` rise at the pin, so
``din`` must change near the ``clk`` falling edge, as the inverted word clock
in ``spice/demux.sp`` arranges.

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

``cmos_demux8`` has 184 devices and ``cmos_clkdiv`` 85. The bench, with about
300 devices, runs at a 10 ps step limit and takes 108 to 173 CPU s a corner
for the whole ngspice run.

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
branch and word, while o0 to o7 were right. In a 200 UI run of that deck at
slow with the internal nodes saved, ``din`` of each cmos_demux8 changed 58 to
65 ps after the shift register's buffered clock ``ck`` rose (129 to 163 ps at
tt), and a one-bit pulse on ``din`` that ended that soon after the edge was
lost, so the input stage misses its hold time. The clock is late, not the
data. One cml2cmos drives c2g into nine clock inputs, c2g is high for 39% of
its period (55% at tt), and ``ck`` rises 179 ps after c2g crosses (120 ps at
tt). The block bench cannot show this, because its ideal sources keep the
``din`` changes near the clock's falling edge. A stronger c2g driver (for
example an inverter chain after the clock converter) or a later ``din``
change would restore the hold. Neither has been simulated.
