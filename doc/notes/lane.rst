Lane integration
================

The lane is the hand-written level ``spice/lane.sp``: bias, rx_input and the
CTLE, the CDR (``spice/cdr.sp``), the CML demultiplexer (``spice/demux.sp``),
cmos_clkdiv and one transistor cmos_demux8. The other seven 2 Gb/s streams end
in their cml2cmos converters, which is where the lane stops simulating them. The
bench ``python3 -m waira.bench lane`` drives it through the channel from the
bench transmitter.

Start state
-----------

The lane starts from its DC operating point with vf and vi held at the start
values, one ring output held 150 mV under its low level (the kick) and the
master latch of each divider held low. The holds are bench switches that are
closed only while the operating point is found. Every later transient restores
that operating point as ``.ic`` on every node, so no run searches for it again,
and the transient releases every node at once.

The band code and the starting vf come from runs of the ring with its own
loads (both clock buffers and the frequency detector) at the corner, from
the middle band code towards 8 GHz, with one neighbour of the first band
that reaches it. A free run
of the whole lane with the transmitter idle then measures the ring, and vf is
stepped until the ring is within 1 MHz of 8 GHz less 3 MHz. The last free run is
the lane run itself up to the first data edge, so its clk_q crossings, carried
on at the measured period, place the transmitter's bit boundaries on clk_q
crossings at the sampler input. The delay from a transmitter boundary to the
data crossing there comes from the front end's pulse response.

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

Design failures
---------------

Newton fails on the whole lane
    ngspice's Newton iteration, gmin stepping and source stepping all failed on
    the CDR alone and on the whole lane, with NaN in the self-heating of some
    npn13G2 after the first iterations. The operating point is found instead by
    ngspice's transient operating point, which must run long enough to settle
    the slow nbias net (tens of pF of tail gates fed by 100 uA). The first
    short pseudo-transients left nbias 30% low; 300 ns in 1 ns steps settles
    it (see Cost).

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
    one), so the 800 UI run alone takes an hour of CPU under load, against a
    budget of 20 minutes for the whole bench. Device evaluation takes 70% of
    each step (a 1 ns run: 35 of 48 s in loading the matrix, 7 s in
    factoring it), and each step takes about 4.3 Newton iterations, so a
    coarser step limit gains less than its ratio, and 2 ps moved the point
    at which the loop holds the phase (see the note on step limits). KLU
    does not accept the ``.ic`` that restores the operating point, and the
    trapezoidal method stopped at the first time point on the bias block's
    npn. The bench was cut where it measured the same figures for less: the
    operating point takes 300 ns of pseudo-transient in 1 ns steps (26 CPU-s
    against 205 for 1 us in 200 ps steps, with nbias and vctl within 3 uV),
    each trim runs 3 ns and measures the last 1.5 ns (the ring is settled
    within 0.5 MHz after 1 ns), the data starts at 2 ns, and the start state
    runs only the band codes on the way from the middle code to the target
    and one neighbour. Restoring all 7000 nodes of the operating point as
    ``.ic`` cost three minutes a run, because ngspice spends time on every
    .ic node in every iteration; the nodes inside kit devices are left out,
    which takes seconds.
