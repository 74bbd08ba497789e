Lane integration
================

The lane is the hand-written level ``spice/lane.sp``: bias, rx_input and the
CTLE, the CDR (``spice/cdr.sp``, with vi_mon on vi), the CML demultiplexer
(``spice/demux.sp``), cmos_clkdiv and one transistor cmos_demux8 on o0. Each
of the other seven 2 Gb/s streams drives the first stage of a cmos_demux8, the
subcircuit demux8_input in the same file. It holds the leaf's clock buffers (M1 to M8)
and its first shift register flop (xs1, a cmos_tspc_shift), so every
converter output and both clock nets, c2g and clk_word, carry the load of all
eight branches. The first stages draw from their own supply, vdd_branch. The
energy figure leaves that supply out, because it counts the transistor branch
on vdd_word eight times. The bench ``python3 -m waira.bench lane`` drives the
lane through the channel from the bench transmitter. vi_mon's flags, vi_low
and vi_high, are ports of the lane, and the testbench loads each with one
inverter on vdd_word. The bench prints the fraction of the compared window in
which each flag is above vdd/2 (vi_low_fraction and vi_high_fraction).

Start state
-----------

The lane starts from its DC operating point with vf and vi held at the start
values, one ring output held 150 mV under its low level (the kick) and the
master latch of each divider held low. The holds are bench switches that are
closed only while the operating point is found. Every trim run and the lane
run carry the same holds and find the same operating point themselves with
the same pseudo-transient, and the holds open over the first picosecond of
the transient, so every node is released at once. The lane's own operating
point run is kept for the stress figures and vterm. At slow the trim deck's
point agreed with it within 28 uV on every thermal node and less elsewhere.

The band code and the starting vf come from runs of the ring with its own
loads (both clock buffers and the frequency detector) at the corner, from
the middle band code towards 8 GHz, with one neighbour of the first band
that reaches it. A free run
of the whole lane with the transmitter idle then measures the ring, and vf is
stepped until the ring is within 1 MHz of 8 GHz less 3 MHz. Each free run lasts
7.5 ns and is read from 6.5 to 7.5 ns, once the self-heating of the held
operating point has settled (see Design failures). The first two runs go side
by side 80 MHz apart on the ring's Kf, and a target between them is taken on
their line. Otherwise the later steps take the secant through the last two
runs. The accepted free run, or the two runs weighted as their line gives, is
the lane run itself up to the first data edge, so its clk_q crossings from
1 ns to the data, carried on at their mean period, place the transmitter's
bit boundaries on clk_q crossings at the sampler input. The delay from a transmitter boundary to the
data crossing there comes from the front end's pulse response.

The free runs lasted 3 ns and were read over their last 1.5 ns until the
2.5 ns runs replaced them. Reading the earlier trim runs again over 1.5 to
2.5 ns gave the following differences (lane bench, schematic, 1 ps step
limit), against the 3 ns reading and against 2.0 to 3.0 ns, the nanosecond
in which the data starts:

===========================  ====  ==================  ==================
Trim runs                    runs  against 1.5-3.0 ns  against 2.0-3.0 ns
===========================  ====  ==================  ==================
tt, present lane             3     -0.07 to -0.10 MHz  -0.04 to +0.02 MHz
tt, clean-clone CI           3     -0.07 to -0.09 MHz  -0.03 to +0.02 MHz
slow_cold, clean-clone CI    3     -0.09 to +0.12 MHz  -0.10 to +0.29 MHz
fast, clean-clone CI         2     -0.13 to -0.20 MHz  -0.21 to -0.34 MHz
===========================  ====  ==================  ==================

The 3 ns reading itself lay up to 0.17 MHz from the 2.0 to 3.0 ns one. The
lane holds about 10 MHz on its proportional path, 7 MHz beyond the start
offset, so a reading error of 0.34 MHz is within a tenth of that margin,
and each run costs five sixths of a 3 ns run. A 2 ns run read over 1.5 to
2.0 ns was within 0.53 MHz as well, but its window holds only four rising
clk_i edges, and the bench stopped on its own check, which asks for eight. The number of runs is
unchanged. The first step on the ring's Kf missed by -1.4 MHz at tt,
+4.2 MHz at slow_cold and +0.1 MHz at fast, because the lane's own slope
differs from the ring's chord Kf by -10 to +7%, so wherever the first run
lies more than about 10 MHz off, the secant step is needed as well.

The operating point and every trim hold the transmitter at the pattern's
first bit, a one, so the lane run does not launch an edge through the
channel, pads and CTLE at t = 0 and is the accepted trim run itself until
the first data edge arrives. The bench prints the largest difference
between the two runs from 0 to 2 ns, of datap - datan (launch_data_mv) and
of the clk_q crossings (launch_clock_ps). Both must be close to zero,
because the transmitter's alignment rests on them.

The first two trim runs go side by side, 20 MHz above and 60 MHz below the
start state's vf on the ring's Kf. The model's ring runs read the band
within 1.4 ns of their release, before the self-heating settles, and read
from 6.5 ns the lane's ring at the start state's vf lay 28.2 MHz (tt),
45.8 MHz (slow) and 34.5 MHz (slow_cold) above the target and 8.5 MHz
(fast) below it (clean-clone CI of 7ffaeb6). With the first trim at the
start state's vf and the second 50 MHz lower, the fast target lay outside
both and took a third trim of 23 minutes on CI's critical path. Where neither is within 1 MHz and the
target lies outside them, the third run takes the lane's own slope through
both, and a fourth the secant through the last two. On a machine with other runs the pair
takes the wall time of one run. The ring's gains run, which gives Kp and
Ki for the held offset, goes beside the whole lane's operating point for the
same reason, since both lie on CI's critical path at slow. Every other ngspice
run of the bench goes one at a time (``WAIRA_JOBS`` is 1 unless set), because
signoff counts a command bench as one core.

The VCO starts 3 MHz below 8 GHz on purpose, so that the lane's own loop must
pull it in. The project's rows lane_phase_drift and lane_vi_direction hold the
drift of the sampling phase within 0.05 UI over the compared window and require
vi to rise.

Start-state cases
-----------------

``make r4`` runs the lane at tt with the transmitter delayed 0, 0.25 and
0.5 UI beyond the computed start, and with vf 5 mV above its trimmed value.
Its last run (schematic, 1 ps step limit, bits compared from UI 256) gave:

=================  ======  =====  ===========  ==========  ===========  ============
Case               errors  bits   first clean  eye height  eye width    phase drift
=================  ======  =====  ===========  ==========  ===========  ============
computed start     0       533    UI 109       479.7 mV    0.908 UI     -0.0001 UI
0.25 UI later      0       533    UI 117       479.9 mV    0.834 UI     -0.039 UI
0.5 UI later       0       533    UI 117       272.5 mV    0.533 UI     -0.300 UI
vf 5 mV high       127     533    UI 789       9.9 mV      0.292 UI     +0.494 UI
=================  ======  =====  ===========  ==========  ===========  ============

A start 0.5 UI away from the computed one is still pulling in through the
compared window, so its folded eye is smeared to 56% of the model's, and
the case misses the 20% agreement that the start state is there to give.
With vf 5 mV high the ring runs about 12.5 MHz fast, more than the
proportional path's 10 MHz step can hold with the frequency loop off, so the
phase slips through the window and the bench stops on the word branch, which
has no run of 32 right bits to align to (the CML figures above were read
from that run's waveforms). Both are the failing cases of the review's
finding R4, and they are why the lane trims vf on its own VCO to 1 MHz and
aligns the transmitter to clk_q. Each case cost about 80 CPU-minutes with
eight runs on the machine.

Run length
----------

At tt the lane run sends 496 UI of PRBS7. Away from tt it sends 424 UI,
because the word rows apply at tt alone and prbs_bits asks for 254 bits at
the CML outputs. In every run so far the outputs lost the last 11 or 19
bits sent, depending on the strobe on which the latency falls (349 and 357
of the 368 bits from UI 128 to 496, 525 and 533 of the 544 from UI 256 to
800), so a run of N UI compared from UI 128 gives N - 147 or N - 139 bits,
and 424 UI gives 277 or 285, 23 more than the row needs, and the latency can grow by two
strobes of eight bits before the row is missed. The word is then compared
over 16 bits or more instead of 32 (about 26 to 31 are expected). The
shorter run saves 4.5 ns of the 33.2 ns run, about 14% of its CPU.

Bits sent from UI 128 on are compared,
which gives at tt about 350 bits at the CML outputs and 37 to 40 at the word. The
c2g strobes are read from 48 UI after the first bit, so the first clean UI is
the first bit that reaches the outputs unless an error follows it.

Before, the run sent 800 UI, compared from UI 256 and read the
strobes from UI 130. The first clean UI of 109 that it printed was the first
bit read, not a settling time. The window was chosen by measuring the 800 UI
lane runs of the clean-clone CI again as if each run had stopped at the end
of the shorter window (lane bench, schematic, 1 ps step limit, before the
clock driver's hold and the bias change):

=========  ==========  ===========  =========  ==========  =========  ==========  ========  ===========
Corner     UI window   errors,      word bits  eye height  eye width  phase       vi rise   energy
                       bits                                           drift
=========  ==========  ===========  =========  ==========  =========  ==========  ========  ===========
tt         256 to 800  0, 533       61         479.8 mV    0.909 UI   +0.0001 UI  3.33 mV   15.98 pJ/bit
tt         128 to 496  0, 357       37         479.8 mV    0.902 UI   -0.0072 UI  1.49 mV   15.97 pJ/bit
slow_cold  256 to 800  0, 525       56         461.2 mV    0.881 UI   -0.0243 UI  19.72 mV  12.25 pJ/bit
slow_cold  128 to 496  0, 349       40         468.4 mV    0.888 UI   -0.0203 UI  11.91 mV  12.24 pJ/bit
fast       256 to 800  0, 533       61         509.5 mV    0.896 UI   -0.0058 UI  22.80 mV  20.40 pJ/bit
fast       128 to 496  0, 357       37         510.6 mV    0.896 UI   -0.0082 UI  14.36 mV  20.39 pJ/bit
=========  ==========  ===========  =========  ==========  =========  ==========  ========  ===========

The lane bench at tt on the present lane (clock driver held for the
operating point, branch loads, 800 UI, 1 ps step limit) measured again the
same way gave 0 errors in 525 bits and 59 word bits, eye 479.7 mV and
0.909 UI, drift -0.0003 UI, vi rise 3.12 mV and 16.11 pJ/bit over UI 256 to
800, and 0 errors in 349 bits and 35 word bits, eye 479.7 mV and 0.902 UI,
drift -0.0071 UI, vi rise 1.48 mV and 16.10 pJ/bit over UI 128 to 496.

With the strobes read from UI 24, every bit from UI 5 on was right at all
three corners, so the computed start leaves no errors to wait out. The word
sets the window's length: a word holds 64 UI of o0, and at tt every window
from UI 64 or 96 that ended by UI 464 gave exactly the 32 word bits that the
row asks for. vi rises less over the shorter run, because it is still ramping
when the run ends. The lane_vi_direction row (5 mV at tt) was not met with
the longer window either.

Loop offsets
------------

The trims run with vp and vi at vctl, so over the compared window the ring
runs at its trimmed frequency plus Kp times the mean of vp - vctl plus Ki
times the mean of vi - vctl. The bench prints that sum as the offset the
loop held (held_offset_mhz), with the mean of vi taken from the
least-squares line through it, each sample weighted by its time step. Kp
and Ki come from the bench's own run of the ring at the start state's band
and vf (``blocks.port_gains``, one ngspice run). The drift of the sampling
phase over the window is the part the loop did not hold. The drift compares
the window's last quarter with its first, whose centres lie three quarters
of the window apart, so unheld_offset_mhz is 8 GHz times the drift in
seconds over that time. It is negative for a ring that runs slow. For a lane
whose ring does not move during the run, held minus unheld equals 8 GHz
less the trimmed free run, the 3 MHz start offset within the trim
tolerance, so a difference beyond that is a move of the ring after the
trim. The bench also prints the rise of v(xlane.nbias) over the window from
the same line fit (nbias_drift_mv).

Eye
---

The eye at the sampler input is folded on the data sampler's own clk_i
crossings over the compared window. Each crossing is given the bit sent a
whole number of UI before it, counted from the transmitter's first boundary
as it arrives at the sampler input, and the latency within 4 UI of that
count with the fewest wrong decisions is kept. A one is then every sample
whose sent bit is a one, so a sample on the wrong side of zero closes the
eye and a closed eye reads negative. Before, the samples were sorted by
their sign, which widened the eye by every wrong decision and could never
give a negative height.

Bench cost
----------

Cost of the start
~~~~~~~~~~~~~~~~~

The first trim deck was run for 0.02 ns with ``rusage all`` at the start
state's band and vf, with each way of starting (lane trim deck, schematic,
1 ps step limit, Gear, eight to ten other runs on the machine). The
iterations and seconds are those of the initial solution, before the first
time point:

=============================================  ======  ===========  ========  =========
Start                                          corner  iterations   seconds   run CPU-s
=============================================  ======  ===========  ========  =========
``.ic`` on the 1559 design nodes (before)      tt      15           39.9      44
``.ic`` on the 1559 design nodes (before)      slow    253          613.0     566
the same and the 558 thermal nodes             slow    236          626.9     576
``.nodeset``, ``.ic`` on the held nodes        tt      69           28.6      35
``.nodeset``, ``.ic`` on the held nodes        slow    not reached  over 600  stopped
``.ic`` with ``.option noopiter``              slow    not reached  over 520  stopped
held point found again, sparse (now)           tt      1444         35.9      43
held point found again, sparse (now)           slow    14247        350.5     328
held point found again, KLU                    tt      1444         27.2      32
held point found again, KLU                    slow    14247        220.8     222
=============================================  ======  ===========  ========  =========

The pseudo-transient takes many cheap iterations (0.025 s each at slow)
where the restored ``.ic`` took few expensive ones. At tt the start now
costs 10% less than before, and at slow 43% less. Without the
``.ic``, KLU accepts the deck and reaches the same initial solution within
1 pV on every node in the same number of iterations, 37% faster at slow
and 24% faster at tt. KLU has not yet been run over a whole trim or lane
run, so its time points and figures have not been compared with the
sparse solver's, and the bench keeps sparse.

The lane bench simulates the whole lane for 40.7 ns at tt (three trim runs
of 2.5 ns and the 33.2 ns lane run), against 61.2 ns before (three of 3 ns
and 52.2 ns). The CPU a nanosecond depends on the load on the machine, from
about 30 CPU-s on an idle one to 100 with eight runs on eight cores, so the
table gives the simulated time with each step (lane bench at tt, schematic,
1 ps step limit):

=====================  ====================  =========================
Step                   800 UI, 3 ns trims    496 UI, 2.5 ns trims
=====================  ====================  =========================
start state            63 CPU-s              121 CPU-s
operating point        25 CPU-s              44 CPU-s
trim runs              179, 182, 177 CPU-s   248, 238, 258 CPU-s
lane run               4203 CPU-s, 52.24 ns  over 2800 CPU-s, 33.24 ns
whole bench            4833 CPU-s            over 3700 CPU-s
=====================  ====================  =========================

The two columns ran an hour apart under different loads: the trim runs
took 60 CPU-s a nanosecond in the first and 99 in the second. At 30 CPU-s
a nanosecond the present bench would take about 1400 CPU-s, and at 60
about 2600, so the budget of 1200 CPU-s a corner is not met at a 1 ps step
limit. The compared window of 368 UI, which the word's 32 bits need, is
23 ns of the run and the settle of 128 UI another 8 ns, and the 1.5 ps limit that would have cut
a fifth of the run's CPU moves the lane's phase lock (see the note on step
limits).

Steps of the bench
~~~~~~~~~~~~~~~~~~

Each step's CPU and wall seconds as the bench printed them, against the runs
before the changes of this section (schematic, 1 ps step limit, sparse).
This session's tt run restored the operating point as ``.ic`` in its trims,
because it started before the held start replaced the restore, and ran
trims 0 and 1 side by side. The slow run has the held start and ran trims 0
and 1 one after the other, because the machine share then allowed one more
ngspice run, and it was stopped after the trims. Eight to ten other runs
shared the machine throughout:

=====================  ================  ==================  ==============  ==================
Step                   tt, before        tt, this run        slow, CI        slow, this run
=====================  ================  ==================  ==============  ==================
start state            121 CPU-s         152 CPU-s, 162 s    not printed     97 CPU-s, 111 s
port gains             none              76 CPU-s, 88 s      none            88 CPU-s, 88 s
operating point        44 CPU-s          34 CPU-s, 51 s      not printed     296 CPU-s, 301 s
trims 0 and 1          248, 238 CPU-s    438 CPU-s, 276 s    593, 627 CPU-s  495, 514 CPU-s, 1015 s
trim 2                 258 CPU-s         232 CPU-s, 262 s    616 CPU-s       514 CPU-s, 517 s
lane run               over 2800 CPU-s   2794 CPU-s, 2838 s               3238 CPU-s      not run
whole bench            over 3700 CPU-s   3727 CPU-s, 3679 s             5395 CPU-s      not run
=====================  ================  ==================  ==============  ==================

The three slow trims with the held start spent 321, 311 and 304 s on their
initial solution (about 14200 iterations each) and 174, 201 and 207 s on
the transient (2517 time points each), against 613 s for the restored
``.ic`` in the same session and 186 s for the transient of a trim rerun
alone. The third trim read 7.99662 GHz at vf 1.42735 V. The
start state's vf put the lane's ring 39.6 MHz above the target at tt and
57.1 MHz above at slow, so neither first trim met the 1 MHz tolerance,
and the third run took the lane's own slope through the first two
(2.71 GHz/V at tt against the ring's chord of 2.54, 1.49 at slow against
1.36).

The tt run of this session (lane bench, schematic, 1 ps step limit, trims
restored from ``.ic``, 496 UI) found 0 errors in 349 bits at the CML
outputs and 0 in 35 word bits, an eye of 445.5 mV and 0.795 UI folded by
the bits sent, a phase drift of -0.095 UI over the compared window, vi
rising 13.3 mV and 16.11 pJ/bit. The accepted trim and the lane run agreed
exactly from 0 to 2 ns (0.000 mV on datap - datan, 0.000 ps on the clk_q
crossings). The loop held +3.16 MHz and left -2.77 MHz unheld, so the ring
needed 5.9 MHz where the trim left it 3.2 MHz below 8 GHz: it ran about
2.8 MHz slower during the run than in its trim, while nbias rose 0.40 mV
over the window.

With the trims read after the self-heating (5.5 ns runs read from 4.5 ns,
first two side by side 50 MHz apart, a target between them taken on their
line), the bench took the steps below on a machine shared with three to
five other runs (lane bench, schematic, 1 ps step limit; tt is the main
job's run of aaca063, slow the run of 47c122a):

=====================  ==================  ==================
Step                   tt                  slow
=====================  ==================  ==================
start state            178 CPU-s, 178 s    134 CPU-s, 135 s
gains and op, beside   333 CPU-s, 299 s    698 CPU-s, 364 s
trims 0 and 1          959 CPU-s, 484 s    1476 CPU-s, 748 s
lane run               2789 CPU-s, 2792 s  2182 CPU-s, 2186 s
whole bench            4263 CPU-s, 3757 s  4492 CPU-s, 3433 s
=====================  ==================  ==================

Both targets lay between the first two trims (weight 0.530 at tt and
0.915 at slow), so neither bench ran a third. The figures:

=====================  ======================  ======================
Figure                 tt (496 UI, from 128)   slow (360 UI, from 64)
=====================  ======================  ======================
errors, bits           0 in 349, 0 in 35 word  0 in 277, 0 in 24 word
eye                    478.7 mV, 0.903 UI      382.6 mV, 0.890 UI
phase drift            +0.003 UI               -0.019 UI
held, unheld           +1.64, +0.09 MHz        +4.98, -0.70 MHz
vi rise                3.59 mV                 7.49 mV
nbias drift            +0.395 mV               +0.478 mV
launch difference      12.4 mV, 0.557 ps       1.28 mV, 0.045 ps
model eye apart        1.2%                    6.0%
energy                 16.16 pJ/bit            12.69 pJ/bit
=====================  ======================  ======================

The launch difference compares the lane run with the two trims weighted
as their line gives. The trims differ by their ring's phase by about a
picosecond at 2 ns, and datap - datan carries the samplers' kickback at
that phase, so the weighted trace differs from the run at the kickback's
edges by up to 12.4 mV. The held offset is 1.4 MHz under the trimmed
3 MHz at tt and 2.0 MHz over it at slow, so the settling after the held
start is not one time constant at both corners. With the trims read from
6.5 to 7.5 ns (clean-clone CI run of 7ffaeb6, schematic) the lane was
error-free at tt, slow, slow_cold and fast, with eyes of 478.9, 387.6,
470.9 and 512.5 mV, drifts of +0.001, -0.020, -0.032 and -0.004 UI, and
held offsets of +0.88, +2.63, +2.07 and +3.05 MHz. The ring ran 2.15 MHz faster than its trim over
the compared window at tt and 0.36 MHz slower at slow, so the tt figure
lies under the 2 to 4 MHz of lane_held_offset. A start that holds the
ring in its running thermal state, or a trim that follows the settling
over the run's own window, is the next attempt.

Critical path
~~~~~~~~~~~~~

The lane at fast is CI's longest run. Run again with the lane decks on KLU
(lane bench at fast, schematic, two ngspice processes of its own on a
machine with a load of about 9 on 8 cores, run of f748eaf's lane code):

=====================  ==================  =======================
Step                   CPU-s, wall s       CI of 7ffaeb6, CPU-s
=====================  ==================  =======================
start state            192, 322            not kept
gains and op, beside   380, 368            not kept
trims 0 and 1          1335, 1117          3 trims
lane run, 360 UI       2142, 2155          not kept
whole bench            4050, 3963          6416 (wall 5858)
=====================  ==================  =======================

It gave the same figures as that CI run within their printed digits or
close to them: 0 errors in 285 bits and 24 word bits, an eye of 512.5 mV and
0.893 UI, drift -0.0052 UI, held +3.08 MHz, 20.62 pJ/bit, mos_stress
1.260 V and vce_max 1.534 V. The target lay between the first two trims
(weight 0.150), so no third trim ran. Since that run the start state runs
both ends of each band on its way side by side, and the port gains run
beside the operating point, the trims and the lane run, since only the
figures need them. Together these take about 460 s of wall time off the
path above.

Branch loads
------------

The first stages were compared with the lane without them on the same
operating point, vf (1.52861 V, the trimmed value at tt) and transmitter,
over the first 10 ns of the lane run at tt (schematic, 1 ps step limit), with
the eye folded from 3 ns on:

=============================  ===============  ===============
Figure                         no branch loads  seven loads
=============================  ===============  ===============
eye height                     482.39 mV        482.39 mV
eye width                      0.931 UI         0.931 UI
crossing phase                 0.441 UI         0.441 UI
data crossings, largest shift  reference        0.001 ps
sampler and output decisions   111 and 112      all equal
c2g edges                      reference        16.0 ps later
clk_word edges                 reference        46.6 ps later
o1 edges                       reference        3.2 ps later
vdd_dmx current                3.655 mA         3.719 mA
vdd_branch current             none             0.354 mA
time points, iterations        10377, 36788     10377, 36797
CPU-s                          726              760
=============================  ===============  ===============

The loads slow both cmos clocks but leave the CML data path untouched. The
CPU figures are single runs made side by side with other runs on the
machine. Repeated 3 ns trim runs of the same lane under the same load took
236 to 289 CPU-s, so the 5% between the two columns is within that spread.

Design failures
---------------

Ring slows after the trim
    The trimmed lane at tt needed about 10 MHz of hold where it was trimmed
    3 MHz low. nbias drops below its operating point when the holds open and
    recovers over 20 to 30 ns, and with the PTAT band_dac the ring followed
    nbias at -13 to -14 MHz/mV. With the nbias-ratiometric band_dac nbias
    moved only 0.4 mV over the compared window, yet the loop still held
    10.6 MHz at tt and lost the phase at slow and slow_cold, with the ring
    13.5 and 12.7 MHz slower than it could hold (clean-clone CI of 8ad5b8b).
    Free runs of the whole lane over 6 ns from the trim deck's start (scratch
    runs, schematic, the start state's band and vf) showed the ring slowing
    from its release, read over 1 ns windows:

    ======================================  =========  =========  =========
    Free run (GHz)                          0.5-1.5    1.5-2.5    5.0-6.0
    ======================================  =========  =========  =========
    tt, kicked ring, idle                   8.0392     8.0329     8.0253
    tt, kicked ring, PRBS7 from 2 ns        8.0356     8.0293     8.0247
    tt, every stage shorted, idle           7.9650     7.9940     8.0250
    slow, kicked ring, idle                 8.0605     8.0583     8.0438
    slow, kicked ring, PRBS7 from 2 ns      8.0574     8.0552     8.0437
    slow, every stage shorted, idle         8.0186     8.0217     8.0450
    ======================================  =========  =========  =========

    The runs with PRBS7 had the pump off (pd_en low), so data is not the
    cause. The held operating point pins one ring node, so one transistor
    of every pair carries the whole tail current and heats while its
    partner stays cold, and npn13G2's self-heating settles with rth·cth of
    about 5 ns (kit model, Nx of 1 and 4). Shorting every stage's outputs
    for the operating point splits each tail equally, which heats both
    transistors more than the oscillating ring does, and the ring then
    starts low and rises to the same frequency. The trims were read from
    1.5 to 2.5 ns, 7.6 MHz (tt) and 14.5 MHz (slow) above the settled ring,
    which is what the loop had to hold. The trims then lasted 5.5 ns and
    were read from 4.5 to 5.5 ns. The lane at slow was then error-free
    (0 errors in 277 bits, eye 382.6 mV and 0.890 UI, drift -0.019 UI,
    lane bench run of 47c122a, schematic), but its loop held +4.98 MHz,
    2.7 MHz beyond the trimmed offset. The settling measured above still
    falls by 0.7 MHz in the half nanosecond after that window at slow, and
    a time constant of about 1.5 ns leaves about 2.5 MHz after it, which
    is that remainder. The trims now last 7.5 ns and are read from 6.5 to
    7.5 ns, which leaves about 0.7 MHz at slow and 0.3 MHz at tt. The lane
    run keeps its data at 2 ns, because the loop takes up the settling as
    a phase of about the frequency step times the time constant, under
    0.05 UI, well before the compared window.

Fine start at ff and at 125 C
    The 50 ps pseudo-transient that the lane takes above 100 C and at ff
    cost about 400 CPU-s a run at fast, and each trim and the lane run pay
    it again. A scratch run of the lane_op deck (schematic) found the fast
    operating point with 200 ps steps in 113 CPU-s against 413 for 50 ps,
    with every analog node within 1 nV and the inner nodes of the static
    CMOS flops within 2.4 mV. At slow (125 C) the 200 ps way had spent
    over 680 CPU-s without an end when it was stopped, against 351 CPU-s
    for 50 ps, so only ff starts with 200 ps, and 50 ps stays behind it.

Newton fails on the whole lane
    ngspice's Newton iteration, gmin stepping and source stepping all failed on
    the CDR alone and on the whole lane, with NaN in the self-heating of some
    npn13G2 after the first iterations. The operating point is found instead by
    ngspice's transient operating point, which must run long enough to settle
    the slow nbias net (tens of pF of tail gates fed by 100 uA). The first
    short pseudo-transients left nbias 30% low; 300 ns in 1 ns steps settles
    it (see Cost).

Operating point at 125 C
    At the slow corner the 1 ns pseudo-transient sends the self-heating node
    of an npn13G2 to NaN ("the temperature limiting function received NaN").
    Earlier lane runs then ended with "timestep too small" at
    xlane.xdmx.xcc.xq2, and the run repeated here had spent 519 CPU-s without
    ending when it was stopped.
    The design has one state there. The bias block alone reaches the same
    point by Newton and by both pseudo-transients (nbias 0.58914 V, vctl
    1.51830 V), and the bias block with any one of sampler, alexander_pd,
    pump, fd_pump, fd, vco, band_dac or clk_buf on static inputs converges
    by Newton after gmin stepping. Newton's first iteration gives the same
    NaN at every corner (the bias block with one sampler fails Newton at tt
    too, at xbias.xq1), which is why the lane does not start with Newton.

    The failure of the pseudo-transient depends on its step. On the bias
    block with one more block at slow, the 1 ns step failed at xbias.xq1 with
    the sampler, alexander_pd, fd_pump, fd, vco and clk_buf and passed with
    the pump and band_dac. It passed with the sampler and clk_buf at tt and
    slow_cold. A supply ramp of 20 or 100 ns did not help,
    100 ps failed on the sampler and 10 ps on the vco, and 50 ps passed
    every block. On the whole lane at slow, 300 ns in 50 ps steps found the
    operating point in 358 CPU-s (nbias 0.58900 V, vctl 1.51669 V, vce_max
    1.297 V, vbc_max 0.302 V, mos_stress 1.198 V). At tt the same way gives
    nbias and vctl within 0.05 uV of the 1 ns way on the same deck, at 357
    against 35 CPU-s. Only the inner nodes of clocked cmos stages, which have
    no DC path, differ (by up to 63 mV). Above 100 C the lane's
    operating point therefore starts with that way, and every other corner
    keeps its 1 ns way and its operating point unchanged. The lane has not
    yet run to the end at slow.

Operating point at fast
    With the nbias-ratiometric band_dac and the pump of Rp 2 kohm, the whole
    lane's 1 ns pseudo-transient at fast sent an npn13G2's self-heating to
    NaN ("the temperature limiting function received NaN") and then ran for
    883 CPU-s before it failed, after which the next way ran on without an
    end (clean-clone CI run stopped at 10:04 UTC). The same deck with 50 ps
    steps found the operating point in about 420 CPU-s on a loaded machine
    (nbias 0.53599 V, vctl 1.71781 V). The lane's operating point and every
    held run now start with the 50 ps way at the ff process too, as above
    100 C.

Static clock stress in cmos_clkdiv
    With c2g static, node fb_x of cmos_clkdiv lies between xm24 and xm26,
    which are both off, so it has no DC path. The operating point leaves it
    wherever the pseudo-transient ends, -37 mV without the branch loads and
    -121 mV with them (-98 mV from a 50 ps pseudo-transient on the same
    deck), so the lane's mos_stress figure at tt moved from
    1.292 V to 1.321 V (xlane.xdiv.xm24) against the limit of 1.32 V. The
    figure reads a leakage-defined DC level of a dynamic node, not a voltage
    the divider sees while it runs. The fix belongs in the leaf (a DC path or
    keeper on the clocked stages' inner nodes); the limit and the check stay.

Balanced dividers
    With a static clock, each div2 has an exactly balanced solution. From it the
    first transient collapsed its time step at 150 ps in the clock converter
    behind the divider. The operating point now holds each divider's master
    latch low.

Transmitter node names
    The bench transmitter names its source node after its instance, so driving
    nodes called tx_p and tx_n shorted its 50 ohm resistors and put twice the
    specified swing on the pads. The lane and the front-end benches now drive
    nodes line_p and line_n.

Loaded vctl
    The phase pump returns its dumped current and its proportional current into
    vctl, and the VCO's vp and vi ports are varactors whose frequency follows the
    absolute voltage. A divider of 575 ohm would have moved the ring by several
    MHz with the pump's activity, so bias now regulates vctl to about 11 ohm.

Expressions in save
    The first whole lane run finished its 54 ns and then wrote nothing,
    because its ``save`` line listed expressions such as v(datap)-v(datan),
    which ngspice does not save. The run now saves the nodes and the supply
    branches by name and writes the expressions from them.

Cost
    The lane costs about 60 CPU seconds a nanosecond of simulation at tt at
    its 1 ps step limit with seven other runs on the machine (30 on an idle
    one), so the 800 UI run alone took an hour of CPU under load, against a
    budget of 20 minutes for the whole bench. Device evaluation takes 70% of
    each step (a 1 ns run: 35 of 48 s in loading the matrix, 7 s in
    factoring it), and each step takes about 4.3 Newton iterations, so a
    coarser step limit gains less than its ratio, and 2 ps moved the point
    at which the loop holds the phase (see the note on step limits). KLU
    did not accept the ``.ic`` that restored the operating point, and the
    trapezoidal method stopped at the first time point on the bias block's
    npn. The bench was cut where it measured the same figures for less: the
    operating point takes 300 ns of pseudo-transient in 1 ns steps (26 CPU-s
    against 205 for 1 us in 200 ps steps, with nbias and vctl within 3 uV),
    each trim runs 2.5 ns and measures the last nanosecond (see Start
    state), the data starts at 2 ns, the run is 496 UI (see Run length), and the start state
    runs only the band codes on the way from the middle code to the target
    and one neighbour. Restoring all 7000 nodes of the operating point as
    ``.ic`` cost three minutes a run, and the 1559 design nodes alone still
    cost 40 s at tt and ten minutes at slow, so the runs now find the
    operating point themselves (see Initial solution at 125 C).

Initial solution at 125 C
    Each trim restored the operating point's 1559 design nodes as ``.ic``.
    At slow the transient's initial solution from it took 253 iterations
    and 613 s before the first time point, against 15 iterations at tt.
    The first Newton iteration sends the temperature limiting of an npn13G2
    to NaN, the direct Newton fails after its 100 iterations, and dynamic
    gmin stepping finds the point. Each of these iterations cost 2.4 s of
    matrix load, against 0.02 s for a transient iteration of the same deck,
    because ngspice clears the matrix row of every .ic node in every
    iteration of the initial solution. Adding the 558 thermal nodes of the
    npn13G2 to the ``.ic`` still took 236 iterations, the same nodes as
    ``.nodeset`` with ``.ic`` only on the held nodes took 69 iterations at
    tt but had not reached the first point after 10 minutes at slow, and
    ``.option noopiter`` had not after 9. The internal nodes of the MOS
    devices (``#gp``, ``#si``, ``#noi``) are refused in ``.ic`` as
    non-existent, so a start with ``uic`` on every node that ``print all``
    gives left them at zero, and at tt its time step collapsed within the
    first 2 fs (11 of 19 points rejected). Fix: every trim
    and the lane run carry the operating point's holds and find the point
    with the same pseudo-transient as the operating point run, and the holds
    open over the first picosecond. At slow that took 350 s before the
    first point (see Cost of the start).

Lane after the PTAT band_dac and the shorter run
------------------------------------------------

With band_dac's unit current made PTAT and the run shortened to 496 UI
compared from UI 128, the clean-clone CI's lane bench (schematic) found
0 errors in 349 bits at tt and 0 in 357 at fast, but 10 errors in 349 bits
at slow and 25 at slow_cold, with eyes of 6.0 and 6.5 mV. At tt the sampling
phase drifted -0.175 UI over the compared window and vi rose 19.1 mV, so
the loop was still pulling in. Before the two changes the same bench was
error-free at every corner and drifted -0.0003 UI at tt. The cause is not
found yet; the first suspect is the computed start (band code, vf and the
transmitter's alignment) against the new band currents and Ki, which rose
17 to 27%. The rows stand in the pending list until it is mended.

Free run from the operating point
---------------------------------

The trim reads the ring over 1.5 to 2.5 ns of a free run from the operating
point, so anything that still moves the ring after that is not trimmed out.
``tools/idle_run.py`` (``make idle CORNER=C``) runs the whole lane for 16 ns
from the lane bench's own start state and operating point, with the data
idle, pd_en on, fd_en off and vf and vi at their start values, at the 1 ps
step limit. It reuses the lane bench's deck and start, and
prints the ring frequency (rising clk_i crossings) and the time mean of each
node in 1 ns windows, with an exponential fitted over the windows from 1 ns
on. The band current is the sum of the collector currents of band_dac's
cascodes ``QC0`` to ``QC3``. The temperature rise of an npn13G2 is the net
``t`` of the kit's subcircuit, in kelvin, and its time constant rth·cth is
5.0 ns at Nx=2 and 4.8 ns at Nx=1.

The idle runs below were made with the PTAT band_dac and the pump of Rp
1 kohm, and restored the operating point as ``.ic``. The script now starts
as the lane bench does and reads the present band_dac's nodes, and has not
been rerun. The idle runs (schematic) used the untrimmed start values, band 2 and vf
1.54648 V at tt (1405 CPU-s for 16 ns) and band 5 and vf 1.46580 V at slow
(2136 CPU-s). The row op is the operating point, and every other row is the
window that starts at the time given:

=======  ======  =========  ==========  ==========  ==========  ==========  =======  ======
Corner   Window  Ring       nbias       vctl        vp          vi          Band     dT of
         (ns)    (GHz)      (V)         (V)         (V)         (V)         (uA)     QM0A
=======  ======  =========  ==========  ==========  ==========  ==========  =======  ======
tt       op                 0.562988    1.603625    1.604072    1.604754
tt       0       8.031222   0.562233    1.603475    1.604980    1.604618    100.639  4.30 K
tt       2       8.036332   0.562315    1.603347    1.603994    1.604533    100.629  3.74 K
tt       4       8.036083   0.562360    1.603372    1.603913    1.604595    100.619  3.32 K
tt       8       8.035225   0.562456    1.603407    1.603865    1.604694    100.604  2.81 K
tt       12      8.034111   0.562526    1.603441    1.603871    1.604787    100.594  2.54 K
tt       15      8.033482   0.562583    1.603462    1.603885    1.604851    100.587  2.42 K
slow     op                 0.589003    1.514115    1.514442    1.515862
slow     0       8.041766   0.588009    1.513971    1.515413    1.515720    243.095  3.70 K
slow     2       8.053815   0.588069    1.513704    1.514285    1.515481    243.085  3.25 K
slow     4       8.052696   0.588126    1.513726    1.514196    1.515530    243.072  2.92 K
slow     8       8.051033   0.588246    1.513773    1.514143    1.515620    243.060  2.50 K
slow     12      8.049522   0.588341    1.513819    1.514148    1.515703    243.052  2.29 K
slow     15      8.048517   0.588408    1.513849    1.514166    1.515759    243.046  2.20 K
=======  ======  =========  ==========  ==========  ==========  ==========  =======  ======

From the window at 2 ns, next to the trim's reading, to the last one the
ring slowed 2.85 MHz at tt and 5.30 MHz at slow, and it was still slowing by
0.28 and 0.36 MHz a nanosecond at 16 ns. nbias fell 0.75 mV at tt and
0.99 mV at slow within the first 50 ps after the release, and recovers
towards its operating point with a fitted time constant of about 31 ns at tt
and 21 to 25 ns at slow. The moves over 2 to 16 ns and what each does to
the ring are:

=====================  ============  ======  ===============  ==========  ============  ============
Node                   Move          tau     Ring gain        Ring move   Left at       Ring move
                                                                          16 ns         left
=====================  ============  ======  ===============  ==========  ============  ============
tt: nbias              +0.268 mV     31 ns   -13.4 MHz/mV     -3.6 MHz    0.41 mV       -5.4 MHz
tt: band current       -0.042 uA     10 ns   16.5 MHz/uA      -0.7 MHz    in nbias
tt: vf - vctl          +0.003 mV             2.5 GHz/V        0
tt: vp                 -0.11 mV      1.5 ns  0.21 GHz/V       -0.02 MHz
tt: vi                 +0.32 mV      27 ns   16 MHz/V         +0.01 MHz
tt: self-heating       -1.31 K       6.1 ns  -1.0 MHz/K       +1.3 MHz    0.1 K         +0.1 MHz
tt: sum of the above                                          -2.3 MHz
tt: measured ring                                             -2.85 MHz
slow: nbias            +0.339 mV     21 ns   -14.1 MHz/mV     -4.8 MHz    0.60 mV       -8.4 MHz
slow: band current     -0.039 uA     6 ns    11.4 MHz/uA      -0.5 MHz    in nbias
slow: vf - vctl        +0.002 mV             1.4 GHz/V        0
slow: vp               -0.12 mV      1.2 ns  0.18 GHz/V       -0.02 MHz
slow: vi               +0.28 mV      drift   15 MHz/V         +0.004 MHz
slow: self-heating     -1.05 K       6.1 ns  not run          not run
slow: measured ring                                           -5.30 MHz
=====================  ============  ======  ===============  ==========  ============  ============

The band current's move is the offset (``QC3``, -0.049 uA at tt and
-0.042 uA at slow), and band_dac's PTAT node ``np`` moved less than 2 uV.
vctl and vf rose together, by about 0.12 mV at tt and 0.15 mV at slow.
Over 2 to 16 ns the ring npn13G2 ``QM0A`` cooled 1.31 K at tt and 1.05 K at
slow (tau 6.1 ns) and the ring's tail cascode ``QCM0`` 0.20 and 0.17 K. The
bias block's ``Q1`` and band_dac's ``Q1`` moved less than 0.2 mK.

The ring gains of nbias and of the band current were measured on the model
bench's ring deck (band, vf and vi as in the idle run, 3 ns runs, 2 ps step
limit, gear, scratch copy), with a 0.5 mV source in series with nbias after
the bias block for the whole ring group and for band_dac alone, read over 2
to 3 ns against the same deck without it (32 to 49 CPU-s each). At tt they
moved the ring -6.72 and -1.14 MHz (band current -0.069 uA), at slow -7.05
and -0.50 MHz (-0.044 uA). A fit of the idle runs' own windows gives -11.3
MHz/mV at tt and -15.4 MHz/mV at slow.

Cause
~~~~~

nbias is the lane's slowest net, and the ring follows it at -13.4 MHz/mV at
tt and -14.1 MHz/mV at slow. The vco's total reference, the fixed part of
its fast reference (``MP4``) and its floor scale with nbias, but the PTAT
band current does not, so a higher nbias lowers the main pair's share. The
vco's own paths give -11.2 MHz/mV at tt and -13.1 MHz/mV at slow, and
band_dac's offset mirror (``MCO``) the rest. This is the sensitivity of
design review R20, seen here as a move in time.

When the holds open, the ring, the dividers and the clock driver start to
switch, and nbias's mean drops below its operating point within 50 ps. It
then recovers with a time constant of 20 to 30 ns. From the trim's window
to the end of that recovery nbias rises 0.67 mV at tt and 0.93 mV at slow,
which moves the ring by about -9 MHz at tt and -13 MHz at slow at the ring
deck's gains (-7.6 and -14.4 MHz at the idle runs' fitted gains). The
proportional path holds about 5.5 MHz at tt and 4.4 MHz at slow, so a lane
that is trimmed 3 MHz low ends 11 to 12 MHz low at tt and 16 to 17 MHz low
at slow once its run is long enough. The first is close to the 10 MHz that
the clean-clone lane at tt needed, and the second is far beyond the hold.

The ring's self-heating works the other way. A second idle run at tt (10 ns,
1168 CPU-s, scratch copy of the idle run) started every npn13G2 of vco,
band_dac, both clk_buf, fd and bias at its temperature rise over the last
2 ns of a 12 ns ring deck run, and left the rest of the lane's operating
point as it was:

========================  ==================  ==================
Idle run at tt, 2-10 ns   operating point     ring group warm
========================  ==================  ==================
ring                      -1.43 MHz           -2.32 MHz
nbias                     +0.160 mV           +0.166 mV
dT of QM0A                3.74 to 2.72 K      2.50 to 2.33 K
========================  ==================  ==================

The warm start left nbias's recovery unchanged, so that recovery comes from
the lane's electrical loads and not from heat. The ring cools about 1.4 K
after the trim's window, which raises its frequency by about 1 MHz/K at tt
and settles within 20 ns. On the ring deck alone (12 ns runs, 136, 80 and
110 CPU-s) the ring drifted +5.5 MHz from 1 to 12 ns from its operating
point, +5.3 MHz with ``selft=0`` on every npn13G2, and stayed within
0.5 MHz with the warm start, with its own nbias moving -0.28, -0.33 and
-0.03 mV. At slow the same deck drifted +5.1 MHz and +1.9 MHz with the warm
start (137 and 106 CPU-s), with nbias moving -0.28 and -0.14 mV. On that
deck nbias's smaller move therefore follows the thermal start, which was
not explained, and the warm start was not run on the lane at slow.

band_dac's offset node and the band current follow nbias through ``MCO``,
and the PTAT core (``np``, ``pb``) does not move, so band_dac holds no slow
node of its own in these runs. Its slow settling on the model bench's ring
deck at fast was not rerun here.

Proposed fixes
~~~~~~~~~~~~~~

- band_dac (and the vco's references): make the ring's frequency ratiometric
  to nbias, as design review R20 asks. With the first band_dac, which took
  its units from nbias, 1% more reference current moved the ring +2.5 MHz
  against -16.4 MHz now, which would leave about +1.4 MHz of the 0.67 mV
  recovery at tt. This is the main fix, and was not tested here.
- bias: shorten nbias's recovery or keep the ring group off the switched
  loads. A leg of its own for vco, band_dac and clk_buf (a copy of ``M8`` and a
  diode like ``M9`` with its own capacitor) keeps the demultiplexer's,
  samplers' and pumps' tails off the ring's reference. A scratch lane at tt
  with such a leg found no operating point by the 1 ns pseudo-transient
  (NaN in an npn13G2's temperature after 629 CPU-s), and was stopped in the
  next way after 362 CPU-s, so the leg is not tested.
- bench: start every npn13G2's thermal net at its temperature in the running
  ring (from a ring deck run at the corner) as part of the ``.ic``. This
  removes the ring's thermal move of about 1.3 MHz at tt after the trim,
  which the lane run above shows, and costs one ring deck run of about
  140 CPU-s a corner.
- bench: a settle before the trim is no fix at the present gain, because
  nbias needs about three time constants (60 to 90 ns, about 8000 CPU-s at
  tt and more at slow) to bring the ring within 0.5 MHz of its final
  frequency.

Lane with the 2 kohm pump and the ratiometric band_dac
------------------------------------------------------

The clean-clone CI of 8ad5b8b ran the lane bench at the four corners with
Rp of 2 kohm, the nbias-ratiometric band_dac, the held start and the
transmitter held at the pattern's first bit (schematic):

==========  ========  ==========  =========  ===========  =========  ==========  ======  =======
Corner      Errors    Eye (mV,    Drift      Held,        nbias      Hold up,    Trims   CPU-s,
            in bits   UI)         (UI)       unheld MHz   (mV)       down MHz            wall s
==========  ========  ==========  =========  ===========  =========  ==========  ======  =======
tt          0 in 349  393, 0.77   -0.110     +10.6, -3.2  +0.40      8.7, 6.4    3       4346,
                                                                                         4472
slow        37 in     -30.7,      -0.372     +3.4, -13.5  +0.41      7.6, 5.8    4       5484,
            277       0.40                                                               5021
slow_cold   33 in     -47.5,      -0.351     +4.1, -12.7  +0.34      6.1, 4.4    3       4842,
            277       0.44                                                               4897
==========  ========  ==========  =========  ===========  =========  ==========  ======  =======

The launch difference was 0.000 mV and 0.000 ps at every corner, so the
lane run is the accepted trim run until the first data edge. nbias moved
only 0.3 to 0.4 mV over the window, which the ratiometric band_dac turns
into about 0.2 MHz, so nbias no longer explains the loss. Yet the loop at
tt held 10.6 MHz and still drifted by 3.2 MHz, about 14 MHz in all against
the 3 MHz the trim left, and at slow and slow_cold the ring lost 17 MHz,
well past the up hold of 6 to 8 MHz, so the phase slipped and bits were
lost.

The trim reads the ring with the transmitter idle, so nothing in the data
path switches, while in the run the CTLE, the four samplers, the phase
detector, the frequency detector (clocked by data edges, its inputs on
every ring stage) and the demultiplexer's data inputs all move with the
data. The ring therefore runs about 11 MHz slower with data than in its
idle trim at tt. Which of these loads the ring has not been run yet. The
next step is a trim with the PRBS running and pd_en off, so that the trim
reads the ring as the run sees it, and a pair of ring runs with the
frequency detector clocked and idle to find the load.
