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

The band code and the starting vf come from a sweep of the ring with its own
loads (both clock buffers and the frequency detector) at the corner. A free run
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

Design failures
---------------

Newton fails on the whole lane
    ngspice's Newton iteration, gmin stepping and source stepping all failed on
    the CDR alone and on the whole lane, with NaN in the self-heating of some
    npn13G2 after the first iterations. The operating point is found instead by
    ngspice's transient operating point, 1 us in steps of 200 ps, which settles
    the slow nbias net (tens of pF of tail gates fed by 100 uA). Shorter
    pseudo-transients left nbias 30% low.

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
    The lane costs about 30 CPU seconds a nanosecond of simulation at tt once
    its operating point is restored, so the 800 UI run with its start takes
    about 35 CPU-minutes and the whole bench about 50, against a budget of 20.
    Restoring all 7000 nodes of the operating point as ``.ic`` cost three
    minutes a run, because ngspice spends time on every .ic node in every
    iteration; the nodes inside kit devices are now left out, which takes
    seconds. The full 1:64 bench (``make demux``) ran past 60 CPU-minutes at
    tt without a result and is not in the signoff configuration yet.
