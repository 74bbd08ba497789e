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

All runs are schematic, at tt.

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
0.3 ps allowed for the alignment, so the pulse keeps 1 ps. Its two runs cost
about 25 CPU-s each, so nothing is gained by more.

VCO
---

The ring with its band DAC, both clock buffers and the frequency detector
(``waira.blocks.ring_deck``), every band code at both ends of the vf travel.

==========================  =========  =========  =========
Band, vf                    1 ps       2 ps       4 ps
==========================  =========  =========  =========
code 0, vctl - 0.2 V        5.935 GHz  5.952 GHz  5.983 GHz
code 2, vctl + 0.2 V        8.678 GHz  8.671 GHz  8.603 GHz
code 4, vctl - 0.2 V        9.254 GHz  9.238 GHz  9.138 GHz
code 6, vctl + 0.2 V        n/a        11.596 GHz 11.331 GHz
==========================  =========  =========  =========

At 4 ps the ring runs up to 2.3% slow, 75 MHz near 8.6 GHz, which is more
than the 45 MHz allowed. At 2 ps the band edges near 8 GHz move by 7 to
16 MHz, so the ring keeps 2 ps. A band costs about 30 CPU-s a run at 2 ps
and 47 at 1 ps.

The same runs showed that the vf port settles with a time constant of about
0.4 ns: after a step of 0.4 V on vf the frequency was 6 MHz short of its
final value 1.5 ns later and within 1 MHz after 2 ns. The earlier band runs
measured from 1.5 ns after their start and so read the upper band edges
about 5 MHz low. Each band is now one run in which vf steps from the bottom
of its travel to the top, every level held 2 ns before it is measured for
1 ns, and the port gains are one run with vp and then vi stepped.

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
operating point as ``.ic``. Sparse stays.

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

