Transient step limits
=====================

Every transient of the model and lane benches gives its step limit (TMAX)
apart from its output step, as ``tran 1p STOP 0 TMAX``, because
``tran 1p STOP`` alone caps every step at 1 ps. Each limit below was chosen
by running the same bench at the old limit and at coarser ones, and keeping
the coarsest whose eye height, eye width, crossing times and bit decisions
agree with the finer run within a tenth of their margins. The margins are
those of the specification at its tightest corner: 120 mVppd of eye height
and 0.55 UI of eye width at the slow corner (a tenth of the margin is 36 mV
and 0.036 UI against the typical eye), 0.45 GHz between the VCO's covered
range and the 8.3 GHz row at the slow corner (45 MHz), and 0.05 UI for the
transmitter's alignment to clk_q (0.3 ps). CPU seconds are ngspice's own
(user and system) and were measured with other runs on the machine, so they
compare runs made side by side and not runs made at different times.

All runs are schematic, at tt unless a table names another corner.

Sampler
-------

``benches/blocks/sampler_tran.sp`` (four samplers on the CTLE, 32 bits),
run with ``python3 -m waira.sim`` and only TMAX changed.

========  ======  ===========  ==============  ======
TMAX      errors  swing        clock to q      CPU-s
========  ======  ===========  ==============  ======
0.5 ps    0       502.9 mVppd  8.458 ps        40
1 ps      0       503.1 mVppd  8.448 ps        27
2 ps      0       503.8 mVppd  8.397 ps        20
3 ps      0       505.0 mVppd  8.329 ps        15
4 ps      0       505.7 mVppd  8.159 ps        13
5 ps      0       507.3 mVppd  8.103 ps        12
6 ps      run stopped: timestep too small in the CTLE's npn
========  ======  ===========  ==============  ======

Every output crossing moved by less than 0.06 ps between 0.5 and 4 ps, so
the sampler alone would take 5 ps. The failure at 6 ps is a convergence
failure, not a loss of accuracy.

Front-end pulse
---------------

The pulse response of transmitter, channel, pads, CTLE and the sampler
loads (``waira.blocks.pulse_response``) gives the model's eye and the delay
that aligns the lane's transmitter.

========  ===========  ==========  ==============
TMAX      model eye    width       data delay
========  ===========  ==========  ==============
1 ps      484.33 mV    0.9898 UI   202.37 ps
2 ps      484.95 mV    0.9898 UI   202.87 ps
4 ps      484.51 mV    0.9896 UI   204.48 ps
========  ===========  ==========  ==============

The data delay moves by 0.5 ps at 2 ps and 2.1 ps at 4 ps, more than the
0.3 ps allowed for the alignment, so the pulse keeps 1 ps.

The pulse was the difference of two runs, one with a single one and one with
zeros only, each with 12 UI of zeros and 0.5 ns of delay ahead of the one.
The run with zeros is flat apart from a drift of about 10 uV/ns, and it
matches the other run to 1 uV until the pulse arrives. The pulse is now one
run with 4 UI and 0.25 ns ahead of the one, less the level at the
transmitter's edge (model bench, tt, schematic):

==========================  ===========  ==========  ==========  ======
Pulse                       model eye    width       data delay  CPU-s
==========================  ===========  ==========  ==========  ======
two runs, 2.81 ns each      484.342 mV   0.98978 UI  202.375 ps  31
one run, 1.81 ns            484.523 mV   0.98996 UI  202.375 ps  9
==========================  ===========  ==========  ==========  ======

The CPU-s leave out the failed operating-point attempts, which cost another
30 CPU-s before. The pulse now first tries the way that found the ring's
operating point, and took 13 CPU-s at tt with no failure in the whole
bench run.

VCO
---

The ring with its band DAC, both clock buffers and the frequency detector
(``waira.blocks.ring_deck``). Every band end is a run of its own. It starts
from its own transient operating point at that band code and vf with p0p held
0.45 V below vcc, releases the hold after 20 ps and is measured from 0.5 to
1.4 ns. The port gains are one run at the band and vf that hold 8 GHz, from
its own operating point at the first of its four steps.

Band ends from such runs, 1 to 3 ns long, schematic (GHz; the window is the
time after the start over which the frequency is read):

==========================  ==========  =======  =======  =======  =======  =======  =======
Band end, corner            window      gear     gear     trap     trap     trap     trap
                                        1 ps     2 ps     1 ps     2 ps     3 ps     4 ps
==========================  ==========  =======  =======  =======  =======  =======  =======
code 7, vctl + 0.2 V, tt    0.5-1.0 ns  12.366   12.269   12.389   12.372   12.342   12.294
code 0, vctl - 0.2 V, tt    0.5-1.5 ns  5.920             5.915
code 0, vctl - 0.2 V, tt    1.0-2.0 ns           5.938             5.921    5.933
code 7, vctl + 0.2 V, slow  0.5-1.5 ns           8.743    8.779             8.761
code 0, vctl - 0.2 V, fast  0.5-1.5 ns  6.971    7.051    6.945    6.977    7.033
==========================  ==========  =======  =======  =======  =======  =======  =======

One run of 1 ns with its operating point cost 22 CPU-s with gear at 1 ps, 23
with trap at 1 ps, 14 at 2 ps, 10 at 3 ps and 9 at 4 ps (code 7 at tt). Gear
damps the ring: at code 7 and tt it runs 97 MHz slower at 2 ps than at 1 ps,
and the trapezoidal runs, extrapolated as the square of the step, put the
band end at 12.395 GHz, which gear at 2 ps misses by 126 MHz and trap at 3 ps
by 53 MHz. The tenth of the margin is 175 MHz for vco_low and 397 MHz for
vco_high at tt, 44 MHz for vco_high at slow (8.74 GHz against 8.3) and
62 MHz for vco_low at fast (7.08 GHz against 7.7). At slow, trap at 3 ps lies
18 MHz from trap at 1 ps. At fast, code 0 at its low end lies 88 MHz above
trap at 1 ps with trap at 3 ps and 107 MHz above with gear at 2 ps, while trap
at 2 ps lies 32 MHz above trap and 6 MHz above gear at 1 ps. So the two band
ends that bound the covered range, the low end of code 0 and the high end of
code 7, run trapezoidal at 2 ps, and the other fourteen, which only show that
neighbouring bands overlap and choose the lane's band, run trapezoidal at
3 ps.

From its own operating point the ring at code 7 and tt is within 1 MHz of its
final frequency 0.15 ns after the hold opens, and code 0 within 5 MHz after
0.5 ns. At slow_cold the low ends of codes 0 and 1 still rose by 5 to 10 MHz
between 0.5 and 1.4 ns, well inside every margin. Before, each band was one
6 ns run from the operating point of code 4 with vf stepped halfway, and
after its 2 ns settling the low end of code 0 still read 10 MHz high and the
high end of code 7 4 MHz low (tt, gear at 2 ps). A window of 0.75 ns held
only three rising edges at the low end of code 0 at slow_cold (4.9 GHz), which
stopped the bench. The window of 0.9 ns holds four periods down to 4.44 GHz,
below the lowest band end at any corner.

A settling of 0.25 ns in place of 0.5 ns was run side by side with it at
slow_cold, where the ring settles slowest, through ``waira.blocks.vco_bands``
(trapezoidal, 2 ps for the two bounding ends and 3 ps for the others, one
ngspice run at a time, schematic):

===========================  ==========  ==========
Band ends, slow_cold (GHz)   0.5 ns      0.25 ns
===========================  ==========  ==========
code 0, low end (vco_low)    4.94390     4.94181
code 7, high end (vco_high)  10.86929    10.86806
code 4, low end              7.92463     7.92192
time points, 16 runs         8144        6732
CPU-s, 16 runs               254         202
===========================  ==========  ==========

Code 4's low end moved most, and every end moved by less than 3 MHz, against
tenths of the margin of 44 MHz for vco_high at slow and 62 MHz for vco_low at
fast. The figures downstream of the ends did not hold. The gains run takes
its vf from the ends, and whole bench runs with either setting gave at fast
(schematic, model):

=====================  ==========  ==========  =====================
Figure (fast)          0.5 ns      0.25 ns     tenth of the margin
=====================  ==========  ==========  =====================
kp_ghz_per_v           0.244124    0.24397
ki_mhz_per_v           17.6208     17.8155
jtran_peaking_db       0.0935312   0.092441    0.00065
acquisition_us         16.8758     17.2407     0.81
=====================  ==========  ==========  =====================

At slow_cold the peaking moved by 0.00007 dB, but the acquisition went from
19.39 to 20.52 us against a tenth of the margin of 0.56 us (the 0.5 ns figure
is a run of the acquisition with the other figures of the earlier bench run).
With the ends alone changed and the gains held, the acquisition at slow_cold
gave 19.39 and 19.36 us, so the move comes from Ki, which moved by about 1% at
both corners. The peaking at fast has a tenth of its margin of less than a
thousandth of a dB, which no change to the bench can be shown to meet, so
the band ends keep 0.5 ns.

The number of time points does not depend on the load of the machine, while
CPU-s do: the pulse and the gains of two whole bench runs at slow_cold half
an hour apart cost 9 and 67 CPU-s in the first and 11 and 76 in the second.
Merging the two ends of a band into one run, with vf stepped after the low
end and 0.5 ns of settling, cost more (210 CPU-s against 189 for the
separate runs of a bench run) and read every high end 90 to 130 MHz low,
because vf had not settled, so it was not taken either.

A failed operating point of the ring deck costs from 12 CPU-s (Newton at tt,
code 0) to 155 (Newton at tt with the hold kept closed) and 123 (the pure
transient way at slow). Newton finds it at slow, slow_cold and fast, and the
pure way at tt, so every ring run first tries the ways that have already found
one at the same corner, cheapest first, and starts with Newton. At fast the
low end of code 2 failed with Newton and with the pure way at 100 and 300 ns,
and only the pure way over 1 us found it, at 70 CPU-s. Trying only the way
that found the previous run first had then run every later band end that
way, so a way that once worked never displaces a cheaper one. The pure way
runs for 100 ns, which gave the same band end within 0.1 MHz as 300 ns at tt
(code 0) and costs 2 CPU-s less. The front end's pulse first tries the way
that the ring found.

The port gains stay with gear at 2 ps, because they are differences of a
few MHz: trap's frequency wanders by about 2 MHz from period to period at
3 ps, gear's by about 0.5 MHz at 2 ps. At tt (code 2, vf 1.53688 V, run
from its own operating point; settle of the first step, settle of the later
steps and window in ns):

=====================  ===========  ===========  ===========  ======
Gains run              Kp GHz/V     Ki MHz/V     jtran dB     CPU-s
=====================  ===========  ===========  ===========  ======
before (code-4 start)  0.203618     12.8303      0.054415     174
2, 2, 2.5              0.208317     13.9201      0.062759     151
1, 0.5, 1.5            0.208336     14.2440      0.063575     63
1, 0.4, 1.0            0.207367     14.7787      0.065902     46
0.7, 0.4, 1.0          0.206528     14.3427      0.061410     52
=====================  ===========  ===========  ===========  ======

The run before started from the operating point of code 4 at vf = vctl,
measured its first step 2 ns later while the ring was still slowing (by
3 MHz over the window), and read vf for 8 GHz from the earlier band ends
(1.53941 V, 10 MHz above 8 GHz). Against the run with long settling from its own
operating point it gave Kp 2.3% and Ki 8% low and a peaking 0.0083 dB low,
more than the tenth of the margin (0.0037 dB at tt). The gains keep 1, 0.5
and 1.5 ns, which agree with the long run within 0.01% in Kp, 2.3% in Ki and
0.0008 dB in peaking. With fixed seeds the loop's peaking still moves by
about 0.002 dB for a change of 0.2% in Kp or Icp, so no shorter setting
can be shown to agree at slow_cold, where the tenth of the margin is a few
thousandths of a dB.

Model bench run time
--------------------

The model bench at tt cost 951 CPU-s and at fast 871, against its allotment
of 240 (``python3 -m waira.bench model``, schematic, band ends two at a time
at tt and one at a time at fast, every other run one at a time, machine load
about 8 on 8 cores):

==================================================  =====  =====  =====
Runs                                                count  tt     fast
==================================================  =====  =====  =====
band ends, 1.4 ns each, trap at 2 and 3 ps          16     300    334
drift, band holding 8 GHz at -40 and 125 C          2      38     41
port gains and hold, 30.5 ns, gear at 2 ps          1      382    311
bias tracking, 2.5 ns each, gear at 2 ps            3      114    91
front-end pulse                                     3, 1   27     20
bias, pump, loop filter, fd_pump, input, channel    6      8      14
model figures and acquisition (Python, Icarus)              82     60
whole bench (``cpu_s``)                                     951    871
==================================================  =====  =====  =====

At tt the pulse ran three times, because both Newton ways failed on the
front end (7 CPU-s each) before the pure pseudo-transient found its operating
point. The front end now starts with the pure way at tt, which is the run
that gave the figures before, so its deck and figures are unchanged.

One band end (code 4, low end, tt) spent 13.4 s in 481 time points of
transient with 4.5 Newton iterations a point, 9 s in its operating point
(1725 iterations, Newton and dynamic gmin stepping failing before true gmin
stepping found it) and 1.2 s reading the netlist. Device evaluation took 59%
of the transient and factoring 28%. KLU halved the factoring time of the same
deck but left the total unchanged under the same load, so Sparse stays.

The operating point alone of the same ring deck (``op``, CPU-s) was found by
each way as follows:

==========================================  =======  ==========  ==========  ==========
Way                                         tt       fast        slow_cold   slow
==========================================  =======  ==========  ==========  ==========
``optran 1 1 1 1n 300n 0`` (committed)      9.3      3.5         5.7         7.1
``optran 0 0 0 1n 100n 0``                  3.0      failed 114
``optran 0 0 0 2n 100n 0``                  1.6      failed 81
``optran 1 0 1 2n 100n 0`` (source steps)   failed   1.6         2.2         failed 102
``optran 1 0 0 1n 100n 0``                  failed
==========================================  =======  ==========  ==========  ==========

Every failure after the Newton steps ends in a pseudo-transient that stops
with timestep too small after about 35000 iterations (80 to 120 CPU-s).
The whole bench was run at tt with every ring deck starting with the pure
way in 2 ns steps, and compared with the committed bench (tenth of the margin
to the limit, from the committed figure):

=====================  ==========  ==========  ===================
Figure (tt)            committed   pure first  tenth of the margin
=====================  ==========  ==========  ===================
vco_low_ghz            6.39685     6.40340     0.130
vco_high_ghz           11.4894     11.5047     0.319
channel_loss_db        10.2501     10.2501     0.025
input_cap_ff           213.431     213.431     1.34
acquisition_us         18.5411     18.6706     0.646
jtol_10mhz_uipp        1.19971     1.19971     0.085
jtran_peaking_db       0.12748     0.12770     0.0027
hold_up_mhz            8.84991     8.73026     0.115
hold_down_mhz          6.19015     6.33682     0.381
nbias_track_mhz        2.60201     8.27099     0.040
cpu_s                  951         734
=====================  ==========  ==========  ===================

The pure way's operating point put every band end 5 to 15 MHz above
Newton's. The two operating points of the code 4 low end at tt differ in
the frequency detector's latches (fup and fdp both at 2.2675 V with Newton,
2.3458 and 2.1903 V with the pure way) and in vctl by 0.57 mV, so the ring
deck has more than one operating point and the way chooses among them. The
pure way also failed on the gains deck and on two of the three bias tracking
decks, which then fell back to Newton, so the tracking figure compared a run
from one operating point with runs from the other. hold_up_mhz moved by more than a tenth of its margin and
nbias_track_mhz by 140 times it, so the ring decks keep Newton first. Every
level of the tracking run now takes the way of its nominal run, and a level
that fails with it fails the bench, because a fallback way moves the ring
by more than the figure.

Port gains and hold
~~~~~~~~~~~~~~~~~~~

The gains run at tt was repeated at 1 ps (gear, the same deck as the
committed bench with only TMAX changed, schematic), and the loop figures
were computed from its gains with the committed bench's pulse, pump and
loop filter (``waira.model``, Icarus acquisition not rerun):

=====================  ==========  ==========  ===================
Figure (tt)            2 ps        1 ps        tenth of the margin
=====================  ==========  ==========  ===================
kp_ghz_per_v           0.207545    0.208071
ki_mhz_per_v           14.0701     14.1105
hold_up_mhz            8.8499      8.8556      0.115
hold_down_mhz          6.1902      6.3147      0.381
jtran_peaking_db       0.12748     0.12855     0.0027
jtol_10mhz_uipp        1.19971     1.20264     0.085
dither_uipp            0.04220     0.04230
CPU-s, gains run       382         539
=====================  ==========  ==========  ===================

Every row figure agrees within a tenth of its margin, so the gains keep
2 ps. The comparison was not made at fast, where hold_up_mhz lies 0.24 MHz
above its limit.

Bias tracking
~~~~~~~~~~~~~

The three runs of ``nbias_track_mhz`` had taken the gains run's gear at
2 ps without a comparison. The same decks at tt (code 2, vf 1.531910 V,
``waira.blocks.nbias_track`` with only TMAX changed, schematic) gave:

=================  ===============  ======
Method, TMAX       nbias_track_mhz  CPU-s
=================  ===============  ======
gear, 3 ps         2.0653           57
gear, 2 ps         2.6020           114
gear, 1 ps         3.2187           137
gear, 0.5 ps       3.4198           258
gear, 0.25 ps      3.4895           395
trap, 1 ps         3.4350           184
trap, 0.5 ps       3.4871           250
=================  ===============  ======

The figure is the move of the ring for 1% of bias current, and gear's
damping moves the ring by tens of MHz at these limits, so a change of that
damping with the bias enters the figure in full. With gear it rose by
0.62 MHz from 2 to 1 ps, by 0.20 MHz from 1 to 0.5 ps and by 0.07 MHz from
0.5 to 0.25 ps. Trapezoidal at 0.5 ps lies 0.002 MHz from gear at 0.25 ps,
and trapezoidal at 1 ps 0.052 MHz below it, against a tenth of the margin of
0.049 MHz (3.49 MHz against the 3 MHz limit). The tracking runs therefore
run trapezoidal at 0.5 ps. The 2 ps runs had read the figure about 0.9 MHz
low, and the row is not met at tt. The limit was not compared at fast, where
the figure (15.0 MHz) misses the row by far. The finer runs cost the model
bench about 136 CPU-s more at tt (250 against 114).

The whole bench at tt with the pure way first for the front end, the
tracking runs on their nominal run's way and at 0.5 ps gave every figure
equal to the committed bench except ``nbias_track_mhz`` (3.48708 MHz, as in
the table above) and cost 1060 CPU-s (band ends 347, drift 42, gains 356,
tracking 215, pulse 9, small decks 8, Python and Icarus 82). The band ends
and gains ran the same decks as before, so their 47 and -26 CPU-s are the
load of the machine.

Trim steps
~~~~~~~~~~

The ``fd_trim`` run of the model bench (fd_pump on the cdr's instance line,
one 8 ns trim_up cycle and one trim_dn cycle, 26 ns, tt) was run with only
TMAX changed, on the fd_pump of the commit that added it (schematic):

========  ==========  ==========  ======
TMAX      up (mV)     dn (mV)     CPU-s
========  ==========  ==========  ======
0.5 ps    +0.70592    -0.31058    55
1 ps      +0.70591    -0.31048    27
2 ps      +0.70585    -0.31050    14
4 ps      run stopped: timestep too small at the trim_dn edge
========  ==========  ==========  ======

2 ps lies within 0.1 uV of 0.5 ps, so the run keeps 2 ps.

Lane
----

The whole lane bench at tt, with only TMAX changed (the band search, trims
and operating point as committed before this comparison). Crossing phase is
the mean time of the data crossings at the sampler input after the clk_i
crossing before them, over the compared window. A lane at 4 ps stopped
5.1 ns into its run with "timestep too small" at the clock converter's npn
(xlane.xdmx.xcc.xq2).

=======================  ============  ============  ============
Figure                   1 ps          2 ps          3 ps
=======================  ============  ============  ============
errors, bits             0, 533        0, 533        0, 533
word bits                57            57            61
first clean UI           109           109           109
eye height               479.9 mV      484.0 mV      482.7 mV
eye width                0.9095 UI     0.9105 UI     0.9125 UI
crossing phase           0.432 UI      0.485 UI      0.506 UI
mean vp                  1.6079 V      1.5786 V      1.5786 V
vi over the window       +4.98 mV      -28.44 mV     -28.43 mV
trimmed free run at vf   7.99700 GHz   7.99693 GHz   7.99683 GHz
CPU-s, lane run          3696          2089          1762
=======================  ============  ============  ============

Bits, eye height and eye width agree. The point at which the loop holds the
phase does not: the data crossings sit 0.053 UI later against clk_i at 2 ps
than at 1 ps, and vp and vi settle about 30 mV apart. This is more than a
tenth of the sampling margin, which is about 0.28 UI at the slow corner's
permitted 0.55 UI eye. The free-running ring and the clk_i to clk_q skew
(29.5 ps in every run) agree, so the difference comes from the edge
samplers, which work at the data crossing in lock and resolve near-metastable
inputs there.

A shorter lane run at 0.5 ps (240 UI, same start) checked the 1 ps run
against a finer one. Over its first 15 ns the crossing phase read 0.428,
0.427 and 0.420 UI in successive 5 ns windows, against 0.437, 0.435 and
0.431 UI at 1 ps and 0.476 to 0.486 UI at 2 ps, and vp sat within 10 mV of
the 1 ps run. So 1 ps agrees with 0.5 ps within a tenth of the margin, and
2 ps does not. The lane keeps 1 ps. Its 240 UI run cost 2183 CPU-s at
0.5 ps, about 146 CPU-s a nanosecond under the same load.

The trapezoidal method was tried on the lane at 1 and 2 ps, since it has no
numerical damping of the latches' regeneration. Both runs stopped at the first
time point with "timestep too small" on the bias block's npn
(xlane.xbias.xq1), so the lane keeps Gear.

On the present lane (clock driver held for the operating point, branch
loads), 1.5 ps was compared with 1 ps on a short window. Both runs are the
lane run deck of the lane bench at tt (schematic), with its operating point
as ``.ic``, its trimmed vf of 1.52841 V and its transmitter, stopped at
12.5 ns, with only TMAX changed. The eye is folded from 3.5 ns on, the
crossing phase is also given for 3.5 to 6.5 ns and 6.5 to 9.5 ns, and the
decisions are the data sampler's (data at each clk_i crossing), the CML
outputs' at c2g and the word's at clk_word:

==============================  ===========  ===========
Figure                          1 ps         1.5 ps
==============================  ===========  ===========
eye height                      481.3 mV     484.9 mV
eye width                       0.912 UI     0.906 UI
crossing phase                  0.441 UI     0.476 UI
crossing phase by window        0.444 0.438  0.473 0.476
phase drift                     +0.0001 UI   +0.0105 UI
mean vp                         1600.2 mV    1580.5 mV
mean vi                         1603.8 mV    1600.6 mV
data crossings, largest shift   reference    0.22 ps
clk_i crossings, largest shift  reference    2.45 ps
sampler decisions (163)         reference    all equal
CML output decisions (200)      reference    all equal
word decisions (24)             reference    all equal
time points                     12948        8773
CPU-s                           856          693
==============================  ===========  ===========

Bits and eye agree, but the loop again holds the phase elsewhere: the clock
crossings move by 2.45 ps and the crossing phase by 0.035 UI, more than a
tenth of the 0.28 UI sampling margin (0.028 UI, 1.75 ps), and vp settles
20 mV apart. So 1.5 ps is rejected as 2 and 3 ps were, and the lane keeps
1 ps. The coarser limit would have saved only 19% of the CPU with 32% fewer
time points. 2 and 3 ps were not run again on the short
window, because the whole-lane runs above moved the crossing phase further
at both.

Lane solver settings
--------------------

The lane bench at tt with the branch loads (``python3 -m waira.bench lane
--corner tt``, one ngspice run at a time, about ten other runs on the
machine) spent its CPU as follows:

======================================  =====  ======
Runs                                    count  CPU-s
======================================  =====  ======
bias and ring operating points          2      6
ring bands on the way to 8 GHz          4      248
front-end pulses                        6      52
lane operating point                    1      31
vf trims, 3 ns each                     3      826
lane run, 800 UI (52 ns)                1      see below
======================================  =====  ======

The four lane runs of ``make r4`` took 3627 to 3691 CPU-s each without the
branch loads. Against the bench's allotment of 1200 CPU-s, the trims alone
take 826 and the 800 UI run about three times the allotment, so a solver
setting would have to make every run about four times cheaper to meet it.

A run of the first 10 ns of the lane at tt (schematic, 1 ps step limit,
Gear, from the committed operating point, eight branch loads) took 10377
time points, 4 of them rejected, and 36797 Newton iterations (3.5 a point).
Of its 821 s of transient analysis, 553 s went to loading the matrix
(device evaluation), 155 s to factoring it and 68 s to solving it. The step
limit, not the truncation error, sets the number of points (10000 at the
limit), so trtol and chgtol cannot make the lane cheaper at 1 ps, and no run
was made with them changed. Saving only the four clock nodes in the trim
runs, instead of every vector, made no measurable difference (three trims
at 255 to 289 CPU-s against 236 to 266 for the same decks saving every
vector, under the same load).

KLU stops the lane run before its first point with "The needed element
doesn't exist in the matrix, but KLU mode cannot create a new element.
Please specify an existing element for .ic", because the run restores its
operating point as ``.ic``. Sparse stays. The runs now find their held
operating point themselves without ``.ic``, and KLU then reaches the same
initial solution faster (see the lane note, Cost of the start).

The lane decks now run KLU. The first trim deck of a tt lane bench run,
stopped at 3 ns, was run with each solver side by side (schematic, 1 ps step
limit, Gear, about ten other runs on the machine):

=========================  =============  =============
Figure                     sparse         KLU
=========================  =============  =============
time points                3017           3017
Newton iterations          11991          11991
matrix load                208.2 s        199.4 s
factor and solve           73.6 s         30.3 s
whole analysis             297.8 s        248.0 s
clk_i and clk_q crossings  reference      within 2e-8 ps
datap - datan              reference      within 1e-7 mV
=========================  =============  =============

The operating-point decks of the clean-clone CI run of fc2c026 ran again
with KLU: at fast (200 ps pseudo-transient) every node of the 8125 printed
lay within 5 nV of the sparse solution, in 83 CPU-s, and at slow (50 ps) the
pseudo-transient converged in 264 CPU-s with about ten other runs on the
machine. The sparse slow deck of that run had not finished when the run was
stopped, so the slow solutions were not compared node by node.

Looser Newton tolerances (reltol 2e-3, abstol 1e-10, vntol 1e-5 against
the committed 1e-3, 1e-12 and 1e-6) were run on the same deck for its first
7 ns and compared with the 10 ns run at the committed tolerances over 3 to
7 ns:

===============================  ===========  ===========
Figure                           committed    looser
===============================  ===========  ===========
eye height                       483.40 mV    483.46 mV
eye width                        0.9309 UI    0.9309 UI
crossing phase                   0.4436 UI    0.4441 UI
data crossings, largest shift    reference    0.001 ps
clk_i crossings, largest shift   reference    0.035 ps
sampler and output decisions     63 and 64    all equal
Newton iterations a ns           3680         3440
transient analysis s a ns        82.1         78.2
===============================  ===========  ===========

Every figure agrees far within a tenth of its margin, but the looser
tolerances save about 6% of the iterations and of the time, which is
within the spread of runs under load. The lane keeps its tolerances.

