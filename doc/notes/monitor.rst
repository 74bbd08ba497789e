Eye monitor: monitor
=====================

The monitor is a CML latch on three quarters of the data bus, clocked with
clk_i like the data sampler's master, whose decision threshold is set by a
6-bit DAC in 6.25 mV steps at the latch input. The logic compares its
decisions with the data sampler's, and a scan over the codes finds the two
thresholds where the two start to disagree. Their difference, divided by the
fraction of the bus that the latch sees, is the eye height. The DAC is not
trimmed.

Divider
-------

Each bus side reaches its latch input (xp, xn) through R1, one rppd unit
(w=1.5u l=1.66u), and each latch input is tied to vcc through R3, three such
units in series. The latch sees k = R3/(R1 + R3) = 3/4 of dp - dn, a ratio
of like devices, so the fraction holds over process and temperature. vcc
carries no differential signal, so it only sets the common mode, which lies
63 mV under the bus at tt (monitor_load, code 32).

Threshold
---------

DAC A sinks its current from the latch inputs, the units of a set bit from
xp and those of a clear bit from xn, through two npn13G2 cascodes whose bases
sit at vdd, so no sg13_lv switch sees the bus level. Where the latch changes
its decision xp equals xn, so no current flows in R3's difference and the bus
threshold is R1 times the difference of the two DAC A currents. With u the
DAC A unit, code c puts the threshold at (2c - 63) u R1 on the bus, which is
(c - 31.5) times 8.33 mV, or 6.25 mV a code at the latch input. u is a mirror
of nbias and R1 is rppd, so the step follows the bias reference (vdd/4 over
rppd) and not the sheet resistance. R1's length sets 2 u R1 to 8.33 mV.

Of the current that DAC A sinks at xp, three quarters comes from dp through
R1 and one quarter from vcc through R3. DAC B sinks three quarters of each
A unit straight from the opposite bus side (the units of a set bit from dn,
those of a clear bit from dp), also through cascodes. Each bus side then
carries the same current at every code, and the code never shifts the bus
that the samplers see. A quarter unit under each cascode keeps it on at the
end codes.

Each bit i has an A source of 4 times 2^i quarter units (w=0.5u l=3u) and a
B source of 3 times 2^i, two nmos switches each, and an inverter in the
leaf. The code is offset binary, codes 31 and 32 lie half a step either side
of zero, and codes 0 and 63 at -262.5 and +262.5 mV on the bus.

Latch
-----

The latch is half the data sampler's master: Nx=1 track and hold pairs on
one 1 mA tail, with 256 ohm loads for the master's swing. Its track pair has
a common tail, so the code never sits on the switched emitters, and the
clocked threshold is the latch's own offset plus the DAC's level shift.

Ports
-----

=========================  =========  =============================================
Port                       Direction  Use
=========================  =========  =============================================
dp, dn                     in         data bus, collector level
clkp, clkn                 in         clk_i at follower level; tracks while clkp is low
code0 to code5             in         cmos threshold code, code0 least significant
qp, qn                     out        latch output, valid while clkp is high
nbias                      in         tail reference
vcc, vdd, vss              supply     2.5 V latch, divider and DAC, 1.2 V cascode bases and code inverters, 0 V
=========================  =========  =============================================

qp is high when dp - dn lies above the threshold. The comparison with the
data sampler's decision (mon_err) is left to the logic, which is not built
for the monitor yet.

Placement
---------

The monitor belongs on datap, datan, clkip and clkin of the lane, on the
vcc_pd group with the samplers, with its code held at zero by the lane
bench. It is not placed in ``spice/lane.sp``. Placing it adds the load and
current below (monitor_load and monitor_dac at tt, schematic) and takes
about 2.5% off the data bus swing: the monitor bench's transistor eye is
466.5 mV with this monitor on the bus and was 478.7 mV with the first one.

==========================  ==========================================
Figure                      Value
==========================  ==========================================
capacitance a bus side      7.8 fF at 8 GHz, tracking (sampler 12.2 fF)
resistance a bus side       946 ohm at 8 GHz, four rppd units at dc
current from a bus side     490 uA, the same at every code
vcc current of the leaf     1.47 mA (code 32, monitor_load)
vcc current in all          about 2.45 mA with the bus current, 0.38 pJ/bit
==========================  ==========================================

Benches
-------

``benches/blocks/monitor_dac.sp`` holds the clocks in the track phase and
ramps dp - dn by 1 mV/ns for ten codes around the major carries, each latch
through its own 37.5 ohm pair so that the bus common mode is one monitor's, with nbias from a bench reference (0.3 V over rppd, as in the
sampler benches). Each threshold is dp - dn at the latch's own pins where its
output crosses zero. A dc sweep lost its operating point at the end codes,
so the ramp is a slow transient. The bench also prints the fraction at the
latch input and the difference between the currents that codes 0 and 63
draw from the two bus sides. ``benches/blocks/monitor_clocked.sp`` clocks
three latches (codes 0, 32 and 63) at 8 GHz through 50 ohm with 20 ps edges,
each loaded by a sampler as its retiming stage, and ramps each input by
8 mV/ns through 37.5 ohm. A clocked threshold is dp - dn at the latch's pins
at the first clock edge whose decision, read 50 ps into the hold phase, is a
one. ``benches/blocks/monitor_load.sp`` drives one bus pin of a monitor and
of a sampler with an ac source at 8 GHz, both tracking.

The monitor bench (``python3 -m waira.bench monitor``) runs in three steps.

1. The pulse response of the front end gives the delay from the transmitter
   to the data crossings at the sampler input, as in the lane bench.
2. A front end run records the sampler input. It holds the transmitter
   (PRBS7, 300 UI), the channel, rx_input, bias and ctle, and every load
   that ``spice/cdr.sp`` and ``spice/lane.sp`` put on the data bus: the four
   samplers, the frequency detector and the monitor at code 0. The clocks
   are bench sources, not the lane's VCO and clock buffers, because the
   lane's own clocks need the start state and trims of the lane bench.
   clk_i and clk_q come through 50 ohm with 20 ps edges at follower level as
   in ``sampler_tran.sp``, with clk_q crossing at the mean data crossing and
   clk_i half a UI later. The detector's four ring phases come through
   100 ohm at collector level, 45 degrees apart. The monitor's two bus pin
   currents are recorded too.
3. Scan runs feed monitor latches through 37.5 ohm (the ctle's collector
   load) from the recorded datap and datan plus the recorded pin current
   times 37.5 ohm, so each latch's pins see the bus as recorded, and from
   the recorded clkip and clkin through 10 ohm. Each latch is at its own
   code and loaded by a sampler. The monitor draws the same bus current at
   every code, so the recorded current holds for any code. The recording is
   played by one filesource table on a 1 ps grid, from three UI ahead of
   the first sampling instant to one UI past the last.

The sampling instants are the rising clk_i crossings from UI 32 on, 134 of
them, which meet all 127 positions of the pattern because the run covers two
periods. The transistor eye is the smallest sample of a one less the largest
sample of a zero at those instants, folded by the bits sent, as the lane
folds its eye. The data sampler's decision is its output 1.6 UI after each
instant, and the monitor's is its output 0.8 UI after it. The mismatch count
of a code is the number of instants where the two differ.

The search finds, on each side of the centre, the first code with mismatches
next to a code measured clean. The first round takes the four codes that the
nominal step puts next to the transistor eye's edges (the first code past
the lowest one and the one before it, and the same for the highest zero),
so a monitor that meets its step closes in one round of four latches. Every
later round halves each open interval with one probe, and takes code 0 or 63
while no mismatch is known on that side, at most seven rounds in all. The
search fails if code 63 or code 0 shows no mismatch (the eye edge lies beyond
the DAC), if a centre code mismatches, or if a clean code lies beyond a
mismatching one. The scanned height is the difference of the two latch
thresholds half a step inside the first mismatching codes, divided by 3/4,
and eye_error_mv is its distance from the transistor eye.

=====================  =========================================================
Figure                 Meaning
=====================  =========================================================
eye_error_mv           scanned height less the transistor eye, absolute (mV)
low_code, high_code    first mismatching code below and above the centre
scanned_height_mv      difference of the two thresholds over the fraction (mV)
transistor_height_mv   eye of the recording at the rising clk_i instants (mV)
sampler_errors         data sampler decisions that differ from the bits sent
decisions              sampling instants compared
scan_runs              scan runs, codes_scanned the codes they held
monitor_vcc_ma         vcc current of one monitor in the scan runs (mA)
cpu_s, wall_s          the bench's CPU and wall seconds
=====================  =========================================================

Results
-------

Every figure below is from ngspice on the schematic netlist at tt. No other
corner was run.

Static DAC (``python3 -m waira.sim benches/blocks/monitor_dac.sp``), bus
thresholds at the latch pins:

=================================  ==========================
Figure                             Value
=================================  ==========================
code 0, code 1 (mV)                -246.3, -239.5
codes 15, 16 (mV)                  -134.4, -126.4
codes 31, 32 (mV)                  -3.1, +5.2
codes 47, 48 (mV)                  +130.3, +138.7
codes 62, 63 (mV)                  +255.7, +264.1
mean step, codes 0 to 63 (mV)      8.10 against 8.33
step, codes 32 to 63 (mV)          8.34 to 8.40
step, codes 1 to 15 (mV)           7.51
mid-scale (mV)                     +1.03
fraction at the latch input        0.7456
bus current, p less n (uA)         +5.2 at code 0, -5.2 at 63
vcc current a latch (mA)           1.35
=================================  ==========================

The upper half of the DAC meets its step within 1%. The lower half
compresses, to 7.5 mV a code between codes 1 and 15 and 6.7 mV between
codes 0 and 1 (see Failures).

Clocked threshold (``benches/blocks/monitor_clocked.sp``, 8 mV/ns ramp,
1 mV resolution), at the latch pins:

===========================  ==========================
Figure                       Value
===========================  ==========================
code 0 (mV)                  -267.1
code 32 (mV)                 +5.8
code 63 (mV)                 +273.8
mean step (mV)               8.59
===========================  ==========================

On a slow ramp the clocked thresholds lie 21 mV (code 0) and 10 mV
(code 63) outside the static ones, so the clocked step is 6% above the
static mean.

Monitor bench at tt (``python3 -m waira.bench monitor --corner tt``): the
pulse run took 24 CPU-s and the front end run 351 CPU-s (26760 time points
at the 1 ps step limit). The transistor eye at the 134 rising clk_i instants
is 466.5 mV, with the lowest one at +234.3 mV and the highest zero at
-232.2 mV, and the data sampler decided all 134 bits right. The scan runs
went as follows.

=====  ===================================  ========
Round  Codes (mismatches)                   CPU-s
=====  ===================================  ========
0      3 (33), 4 (28), 59 (29), 60 (32)     241
1      18 (0), 45 (0)                       121
2      11 (0), 52 (0)                       107
3      7 (2), 55 (0)                        88
4      9 (0), 57 (7)                        93
5      8 (0), 56 (2)                        116
=====  ===================================  ========

The first mismatching codes are 7 and 56, so the scanned height is
48 codes of 8.33 mV, 400.0 mV, and eye_error_mv is 66.5 against the
specification's 15. monitor_eye_error is not met. The bench took
1142 CPU-s and 1150 s of wall time, against the 600 CPU-s planned, because
the first round's codes lay three to four codes outside the edges and the
search took five more rounds.

Failures
--------

The first design could not scan the eye. Its DAC spanned -196.9 to
+196.9 mV in 6.25 mV steps on the bus, and the front end's eye at the clk_i
instants reaches +241.1 and -237.6 mV at tt (478.7 mV, monitor bench on the
first leaf), so mismatches never started within the codes. Its threshold sat
on split tails with RE between the track pair's emitters. When the clock
moved the tails to the hold pair, the emitters still differed by about the
input, and that difference drained through RE into a load, which kicked the
held output toward the input's sign. The clocked step fell to 3.21 mV with
RE l=1.81u, and with RE doubled the scaled scan showed thresholds that
depended on the data around each bit (attempt 1 of 3). The present design
puts the latch on three quarters of the bus, which brings the eye inside the
DAC's span, and moves the threshold out of the latch into the divider, where
it is a static drop.

A dc sweep of the new leaf lost its operating point at codes 0 and 63, with
Newton, gmin and source stepping all failing in x0.xqm2. The block benches
find the operating point by the 50 ps pseudo-transient and measure on slow
transient ramps.

The static step first came out 1.5 times too large. The quarter units were
drawn at l=2u as a quarter of the l=0.5u tail unit, but the short tail
device carries less than its W/L share, so u was about 17.5 uA and not
11.7. The quarter units were lengthened to l=3u and R1 was set by its
length, with the threshold read at the latch's pins and not on the bench's
ramp source, whose 37.5 ohm drops about 3% of the signal.

The scanned eye is 66.5 mV (14%) smaller than the transistor eye (monitor
bench at tt, attempt 2 of 3). The static DAC explains about 8 mV of it.
With the measured static thresholds in place of the nominal ones, the edges
half a step inside codes 7 and 56 lie at -190.7 and +201.4 mV, 392.1 mV
apart. The rest is timing. One latch at code 59 was run on the first 4 ns
of the same recording with its inner nodes saved (a design run outside the
bench). At each rising clk_i crossing, (xp - xn)/0.75 followed dp - dn less
the static threshold within a few mV, yet the latch called ones zeros with
20 to 25 mV of bus overdrive at the crossing. On many ones the recorded bus
falls by 10 to 30 mV within 10 ps after the crossing, and these decisions
show that the latch decides several ps after it, so the monitor scans the
eye at its own later instant, where the eye is smaller. The recording's own
eye, folded at the same 134 instants moved by +5, +8 and +10 ps, is 429.1,
389.9 and 361.3 mV (and 469.9 mV at -5 ps), so the scanned 400.0 mV matches
the bus eye about 7 ps after the crossing. Part of the input's fall in
those 10 ps is the track pair's charge returning into the divider when the
tail switches (about 12 mV at +10 ps at one bit).

The next attempt must measure the aperture of the monitor and of the data
sampler on one step at known offsets from the clock edge. The data sampler
may well decide late by a similar time, and in the lane the edge samplers'
own delay sets where the loop holds clk_q, which this bench's clocks, placed
from the pulse response, do not model. The divider's source impedance (R1 in
parallel with R3, about 250 ohm), which the track pair's charge sees, is to
be lowered too. The lower half of the DAC must also be brought to its step.
Its cause is not found yet. At the low codes all of DAC A runs through the
xn cascode, and the units' drain voltages there were not checked.

The scan runs first fed the recording from PWL sources on a 1 ps grid. Every
PWL corner is a breakpoint, and a run with two latches had not finished
after 290 CPU-s. One filesource table, which sets no breakpoints, brought
two latches over 3 ns to 14 CPU-s of transient. The operating point of the
front end and of the scan runs failed with Newton first at tt, so the front
end takes the pure transient operating point first, and the scan runs the
50 ps pseudo-transient first.
