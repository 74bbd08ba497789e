Eye monitor: monitor
=====================

The monitor is a CML latch on the data bus, clocked with clk_i like the data
sampler's master, whose decision threshold is set by a 6-bit DAC. The logic
compares its decisions with the data sampler's, and a scan over the codes
finds the two thresholds where the two start to disagree. Their difference is
the eye height. The DAC is not trimmed.

The latch is the data sampler's master with one change. Its track pair
(QM1, QM2, Nx=2) has split tails, one under each emitter, with ``RE`` (rppd)
between the emitters. Each tail is a clock pair (QM5 with QM8 on the dn side, QM6 with
QM7 on the dp side) on its own 1 mA unit (MT1, MT2, ten tail units each). The DAC adds its
current to the two tails. With unequal tails the track pair's collector
currents are equal where dp - dn equals half the tail difference times RE,
so the threshold is a resistor drop and not a tanh, and it is linear over
the whole range. The DAC's units are mirrors of nbias and RE is rppd, so
the threshold follows the bias reference (vdd/4 over rppd) and not the sheet
resistance. In the hold phase the whole current, DAC included, runs through
the hold pair (QM3, QM4), so the code does not move the held swing.

DAC
---

The code is offset binary. Bit i has a source of 2^i units (MU0 to MU5,
12 uA a unit, an eighth of a tail unit) and two nmos switches. A set bit
steers its units into the tail under QM2 (dn side) and a clear bit into the
tail under QM1, through an inverter in the leaf. The tail difference is
(2 code - 63) units, so the threshold is (code - 31.5) times the step, and
the total current does not depend on the code. Codes 31 and 32 lie half a
step either side of zero, and codes 0 and 63 at -196.9 and +196.9 mV for a
6.25 mV step. RE (w=1u l=3.8u) is sized for the step once clocked, which
makes the static step about twice as large (see Failures).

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
vcc, vdd, vss              supply     2.5 V latch and DAC, 1.2 V code inverters, 0 V
=========================  =========  =============================================

qp is high when dp - dn lies above the threshold. The comparison with the
data sampler's decision (mon_err) is left to the logic, which is not built
for the monitor yet. The monitor belongs on datap, datan, clkip and clkin of
the lane, on the vcc_pd group with the samplers, with its code held at zero
by the lane bench. It is not placed in ``spice/lane.sp`` yet, because the
latch is to be redesigned (see Design failures) and the lane has not run
with it.

Benches
-------

``benches/blocks/monitor_dac.sp`` holds the clocks in the track phase and
sweeps dp - dn at the data bus level for ten codes around the major carries,
with nbias from a bench reference (0.3 V over rppd, as in the sampler
benches). ``benches/blocks/monitor_clocked.sp`` clocks three latches
(codes 0, 32 and 63) at 8 GHz through 50 ohm with 20 ps edges, each loaded
by a sampler as its retiming stage, and ramps each input slowly through the
data bus's 37.5 ohm. A clocked threshold is the ramp at the first clock edge
whose decision, read 50 ps into the hold phase, is a one.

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
   100 ohm at collector level, 45 degrees apart.
3. Scan runs feed monitor latches from the recorded datap and datan through
   37.5 ohm (the ctle's collector load) and from the recorded clkip and
   clkin through 10 ohm, each latch at its own code and loaded by a sampler.
   The recording is played by one filesource table on a 1 ps grid.

The sampling instants are the rising clk_i crossings from UI 32 on, 134 of
them, which meet all 127 positions of the pattern because the run covers two
periods. The transistor eye is the smallest sample of a one less the largest
sample of a zero at those instants, folded by the bits sent, as the lane
folds its eye. The data sampler's decision is its output 1.6 UI after each
instant, and the monitor's is its output 0.8 UI after it. The mismatch count
of a code is the number of instants where the two differ. The search finds,
on each side of the centre, the first code with mismatches next to a code
measured clean. The first round takes codes 0 and 63 and one probe a side,
and every later round halves each interval with one probe, at most seven
rounds. The search fails if code 63 or code 0 shows no mismatch (the eye
edge lies beyond the DAC), if a centre code mismatches, or if a clean code
lies beyond a mismatching one. The scanned height is the difference of the
two thresholds half a step inside the first mismatching codes, and
eye_error_mv is its distance from the transistor eye.

=====================  =========================================================
Figure                 Meaning
=====================  =========================================================
eye_error_mv           scanned height less the transistor eye, absolute (mV)
low_code, high_code    first mismatching code below and above the centre
scanned_height_mv      difference of the two thresholds (mV)
transistor_height_mv   eye of the recording at the rising clk_i instants (mV)
sampler_errors         data sampler decisions that differ from the bits sent
decisions              sampling instants compared
scan_runs              scan runs, codes_scanned the codes they held
monitor_vcc_ma         vcc current of one latch in the scan runs (mA)
cpu_s, wall_s          the bench's CPU and wall seconds
=====================  =========================================================

The monitor adds 2.87 mA from vcc_pd to the lane (monitor_dac at tt), about
0.45 pJ/bit at 16 Gb/s. This is an estimate from the block bench, because the
monitor is not yet placed in the lane.

Results
-------

Every figure below is from ngspice on the schematic netlist at tt. ``RE`` is
w=1u l=3.8u (about 1 kohm) unless a row says l=1.81u (about 535 ohm), the
first size.

Static DAC (``python3 -m waira.sim benches/blocks/monitor_dac.sp``):

===========================  ===============  ===============
Figure                       RE l=1.81u       RE l=3.8u
===========================  ===============  ===============
step, codes 0 to 63 (mV)     6.261            12.238
carries 15-16, 31-32, 47-48  6.261 to 6.261   12.238 to 12.239
code 0, code 63 (mV)         -197.2, +197.2   -385.5, +385.5
mid-scale (mV)               +0.002           -0.0001
vcc current a latch (mA)     2.87             2.87
===========================  ===============  ===============

Clocked threshold (``benches/blocks/monitor_clocked.sp``, slow ramp, 1.75 mV
resolution at the ends):

===========================  ===============  ===============
Figure                       RE l=1.81u       RE l=3.8u
===========================  ===============  ===============
code 0 (mV)                  -101.9           -199.4
code 32 (mV)                 -1.9             -6.9
code 63 (mV)                 +100.4           +190.9
step (mV)                    3.21             6.19
===========================  ===============  ===============

Monitor bench at tt (``python3 -m waira.bench monitor --corner tt``, RE
l=1.81u): the pulse run took 26 CPU-s and the front end run 362 CPU-s
(26760 time points at the 1 ps step limit). The transistor eye at the 134
rising clk_i instants is 478.1 mV, with the lowest one at +240.7 mV and the
highest zero at -237.4 mV. The data sampler decided all 134 bits right. The
first scan round (codes 0, 16, 48 and 63, 202 CPU-s) found no mismatch at
either end, and the bench failed there, after about 590 CPU-s and 10 minutes
of wall time. The same bench with RE l=3.8u gave a 478.7 mV eye (+241.1 and
-237.6 mV) and again no mismatch at codes 0, 16, 48 and 63, in 24, 372 and
171 CPU-s and about 12 minutes of wall time. monitor_eye_error has no
figure. The bench's 16 minutes in ``signoff/waira.toml`` come from that run
with a quarter added. ``signoff sim signoff/waira.toml monitor --corner tt``
on the same schematic gave the same eye and the same failure (25, 337 and
180 CPU-s), so the row is reported as not measured. A scan that closes takes up to six more rounds of two
latches, so they must be set again from such a run.

Scan of the same recording with datap - datan scaled to 0.75 about its
common mode (a design run outside signoff, RE l=3.8u): the transistor eye is
358.6 mV (lowest one +180.5 mV, highest zero -178.0 mV). In the first round
(204 CPU-s) code 63 found no mismatch on the ones, and code 0 called 58 of
the 67 zeros ones, although the clocked bench puts these codes at +190.9 and
-199.4 mV. The zeros that code 0 called right lay between -218.6 and
-202.9 mV, and some it called wrong lay at -217.6 mV, so on data the
decision does not follow a single threshold.

The monitor is not placed in the lane yet, and no corner other than tt was
run.

Failures
--------

The eye is larger than the DAC's span. A 6-bit DAC in 6.25 mV steps spans
-196.9 to +196.9 mV, and the front end's eye at the clk_i instants reaches
+240.7 and -237.4 mV at tt (478.1 mV, close to the first lane's 480 mVppd),
so mismatches never start within the codes and no eye height can be scanned.
No design of the monitor can fix this within the specified step and width.
A seventh bit, a larger step, or a monitor that scans a known fraction of
the bus would each need a change of the specification.

The DAC step collapses once clocked. With RE l=1.81u the static step was
6.261 mV but the clocked step 3.21 mV. When the clock moves the tails to the
hold pair, the emitters of the track pair still differ by about the input
voltage, and that difference drains through RE and the transistor on the
higher side into its load, which kicks the held output toward the input's
sign by tens of mV. RE was doubled to l=3.8u, which brings the clocked step
on a slow ramp to 6.19 mV, but on recorded data the kick follows the input
and its slope rather than the threshold, and the scaled scan above shows
thresholds that depend on the data around each bit. The fix is a latch whose
offset does not sit on switched emitters, for example a DAC level shift in
emitter followers ahead of an unchanged master latch, or an offset pair with
its own clocked tail into the loads. This is attempt 1 of 3.

The operating point of the front end and of the scan runs failed with Newton
first at tt. The front end takes the pure transient operating point first,
and the scan runs the 50 ps pseudo-transient first, since with two latches
all four ways with 1 ns steps failed.

The scan runs first fed the recording from PWL sources on a 1 ps grid. Every
PWL corner is a breakpoint, and a run with two latches had not finished
after 290 CPU-s. One filesource table, which sets no breakpoints, brought
two latches over 3 ns to 14 CPU-s of transient.
