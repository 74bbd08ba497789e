Phase path: sampler, alexander_pd, pump
=======================================

The four samplers, the Alexander detector and the V-to-I pump form the phase
path of the loop. The benches below use a bench reference for ``nbias`` (0.3 V
over an rppd, mirrored into one unit) in place of the bias block, so tail
currents follow the sheet resistance as they will on chip. Because the tails
sit at a higher drain voltage than that diode, every tail runs about 6% above
its nominal unit current at tt.

Sampler
-------

A master-slave CML flip-flop. The master tracks while clkp is low, so data is
taken on the rising edge of clkp - clkn and the slave shows it at once. Each
latch has a 2 mA tail (19 units) and 128 ohm rppd loads for about 270 mV a side.
The data and hold pairs take collector level and the clock pair takes follower
level. Every pair is npn13G2 with Nx=2.

=====================  =========  =========  ==========  ===========================
Figure                 tt         slow_cold  fast        Deck
=====================  =========  =========  ==========  ===========================
errors (32 bits)       0          0          0           sampler_tran
clk_to_q_ps            8.5        17.9       6.6         sampler_tran
swing_mvppd            502        477        530         sampler_tran
vce_max_v              1.15       1.15       1.15        sampler_op
vbc_max_v              0.258      0.243      0.272       sampler_op
mos_max_v              0.77       0.61       0.85        sampler_op
vcc current (mA)       4.04       3.50       4.66        sampler_op
=====================  =========  =========  ==========  ===========================

sampler_tran drives 400 mVppd, 16 Gb/s data into the ctle at 2.0 V through
50 ohm a side, samples it with all four samplers (clk_i, clk_ib, clk_q, clk_qb
at follower level through 50 ohm, 20 ps edges) and loads them with the
alexander_pd and a demux12 on each data sampler. Swing is twice the mean
absolute differential output 50 ps after each sampling edge.
Clock to output is measured between zero crossings of the differential clock
and output.

Alexander detector
------------------

Four CML XOR gates form up and dn for two windows. Window a is d0, e0 and d1
(up = d0 xor e0, dn = d1 xor e0). Window b is d1, e1 and the next d0
(up = d1 xor e1, dn = d0 xor e1). The edge samples are level-shifted by emitter
followers with 6 kohm rppd tails and drive the lower pairs. Window a is latched
while clkp is high and window b while clkp is low, and a clocked 2:1 multiplexer
for each output shows window a during clkp high and window b during clkp low.
Each UI is then evaluated once, about 2 UI after its d0 sample. The sampler's
clock to output plus one XOR delay must stay under 1 UI, so the samplers must
use the same clk_i that the detector gets. Gates, latches and multiplexers run
at 0.6 mA (6 units) with 434 ohm loads.

============================  =========  =========  ==========
Figure (alexander_pd_tran)    tt         slow_cold  fast
============================  =========  =========  ==========
late_up_minus_dn              0.445      0.445      0.447
early_up_minus_dn             -0.332     -0.331     -0.333
none_up_minus_dn              0          0          0
late_pump_ua                  24.0       20.3       27.8
early_pump_ua                 -16.5      -14.0      -18.5
none_pump_ua                  0.62       0.37       0.92
============================  =========  =========  ==========

The bench drives the four inputs with the sampler outputs computed for 24 UI of
random data with the clock late (e takes the following bit, 11 transitions, so
the expected duty is 0.458), then early (e takes the preceding bit, 8
transitions, 0.333), then with no transitions. The load is a pump with vi held
at 1.6 V, and its current is printed as well. alexander_pd_op gives
vce_max_v 1.17, vbc_max_v 0.259 and mos_max_v 0.61 at slow_cold, 1.17, 0.292 and
0.87 at fast, and 7.46 mA from vcc at tt.

The leaf is drawn by hand on one cell, ``pd_gate``, which holds an npn quad
with its two 434 ohm loads and its 0.6 mA tail and serves as every XOR gate,
latch and multiplexer. The edge followers and the estimated wire capacitors
are drawn on the leaf's own sheet. netgen finds the flattened netlist equal to
that of the earlier generated schematic (118 devices, each device class
carrying its model and sizes), and alexander_pd_op and alexander_pd_tran print
the same figures at tt on both.

Pump
----

Each branch (vp and vi) has a pmos source of Icp into the node and two npn13G2
switched sinks of Icp. Sink 1 is taken from the node unless up is asserted and
sink 2 only when dn is asserted, so up gives +Icp, dn gives -Icp and neither or
both give zero. Dumped sink current goes to vctl, so vctl carries the same
current whatever the detector says. The switches take up and dn through
emitter followers with a 750 ohm drop, which keeps an idle switch emitter
(and so the tail drain) under 1.32 V at fast. The pmos reference cascode takes
its base from a replica of a switch base, so reference and sinks see the same
drain voltage. en gates the mirror gates (transmission gate, pulldown) and
pulls the sink and cascode emitters to vdd, so no npn13G2 conducts when the
pump is disabled. Rp (5.6 kohm rppd) and Cp (25 fF) go from vp to vctl, and
Ci (30 pF) from vi to vctl. The sizes of Rp and Cp are set by the proportional
hold (below).

============================  =========  =========  ==========  =========
Figure (pump_tran)            tt         slow_cold  fast        slow
============================  =========  =========  ==========  =========
icp_up_ua (vi held at 1.6 V)  53.5       45.4       60.9        47.4
icp_dn_ua                     52.5       44.9       59.1        47.0
idle_ua (neither)             0.46       0.22       0.86        0.21
mismatch_pct (1.4 to 1.8 V)   2.7        2.2        3.8         1.9
vp_step_mv                    52.6       48.8       53.5        52.3
leak_na (disabled, held vi)   0.09       0.01       0.14        3.7
============================  =========  =========  ==========  =========

The table was run with Rp at 1 kohm and Cp at 0.5 pF, so vp_step_mv is that of
the earlier filter. With Rp at 5.6 kohm pump_tran gives vp_step_mv 298.6 up and
-299.2 down at fast (Icp 60.6 uA) and 273.1 and -274.0 at slow_cold (45.1 uA),
so the pump stays linear over twice the hold step. Mismatch is the worst of
abs(up - dn) over their mean, with vi held at 1.4, 1.6 and 1.8 V. pump_op gives
vce_max_v 1.28 and mos_max_v 1.26 (the en inverter at vdd) at fast, and
vbc_max_v 0 at slow_cold.

The leaf is drawn by hand with two cells of its own, ``pump_follower`` for the
four input followers and the replica, and ``pump_branch`` for the vp and vi
branches. netgen finds the flattened netlist equal to that of the earlier
generated schematic (45 devices). pump_tran prints the same figures at tt on
both. pump_op moves vce_max_v from 1.2811 to 1.2805 V, and the two entries that
move (0.47 and 0.62 mV) are the reference cascode of the two disabled pumps,
whose collector node ``pd`` is held only by leakage, so its operating point
settles within the solver's tolerance rather than to one value.

Proportional hold
~~~~~~~~~~~~~~~~~

The pump gives no current on a UI without a transition, so with PRBS (a
transition density of 0.5) vp holds at most 0.5·Icp·Rp away from vctl. The
lane starts its VCO 3 MHz low with a trim tolerance of 1 MHz, and the ring
moves by about 1 MHz during a run, so the hold must reach 10 MHz in each
direction at every corner (twice the offset plus the tolerance plus the
moves, architecture, Loop budget), and 11 MHz is the design target. With
Rp at 1 kohm the hold was 0.5·Kp·Icp·Rp = 5.5 MHz at tt, 4.4 MHz at slow and
slow_cold and 6.8 MHz at fast from the linear Kp of the model bench.

The vp varactors work on the tail of their C-V curve, so the ring's response
to vp is far from linear. A scratch run of the model bench's ring deck
stepped vp with vf and vi held (band 2 at tt and 6 at slow with vf at the
lane's start value, 1.5 ns windows after 0.5 ns of settling, gear at 2 ps),
and each move below is taken from the centre windows before and after it,
interpolated in time:

===============  ======  ======  ======  ======  ======  ======  ======  ======
vp - vctl (V)    -0.30   -0.20   -0.10   -0.05   +0.05   +0.10   +0.20   +0.30
tt (MHz)         -19.3   -15.7   -9.5    -5.2    +8.5    +20.5   +66.3   +177.8
slow (MHz)       -21.2   -16.9   -10.2   -5.7    +8.4    +19.6   +57.4   +137.0
===============  ======  ======  ======  ======  ======  ======  ======  ======

The down move sets the size. It reaches 11 MHz at about 0.12 V below vctl and
saturates near 20 MHz, so no pump can hold much more than that downwards while
the port rests at vctl. Rp is now 5.6 kohm (rppd w=2u l=43.3u), which puts h =
0.5·Icp·Rp at 0.12 to 0.16 V over the corners. Icp was left alone, because a
larger Icp needs new mirrors and sinks, more current and a new compliance
check. In the model Icp acts on the proportional path only through Icp·Rp, and
it also sets the integral slew Icp/Ci. The zero 1/(2·pi·N·Rp·Ci) moves from
0.33 MHz to about 0.06 MHz.

Cp sets the loop's latency together with the detector. With Rp 2.5 times larger
and Cp held, the model gave 0.38 dB of jitter transfer peaking at slow, so Cp
is now 25 fF (cmim w=l=4.1u). The pump leaf reads about 0.05 pF with its own
drain and collector loads, and the ring's vp varactor gates add about 10 to 35
fF in the lane. Rp·Cp is then about 0.3 ns in the model and under 0.5 ns in the
lane, against 0.52 ns before. The loop model alone, with the gains, currents
and filter of the earlier model bench runs at each corner and only Rp and Cp
changed (scratch runs of ``waira.model``):

=========  ========  =========  =============  ==============
Corner     Rp        Cp (pF)    peaking (dB)   dither (UIpp)
=========  ========  =========  =============  ==============
slow       1 x       0.58       0.051          0.027
slow       2.5 x     0.58       0.379          0.049
slow       2.5 x     0.23       0.157          0.048
slow       2.5 x     0.055      0.048          0.042
slow       5 x       0.055      0.065          0.085
slow       5 x       0.11       0.123          0.087
tt         5 x       0.05       0.041          0.109
fast       1 x       0.48       0.092          0.030
fast       5 x       0.045      0.034          0.129
fast       5 x       0.09       0.050          0.141
=========  ========  =========  =============  ==============

The dither grows with the proportional step, and at the new size it lies
well above the 0.025 UIpp of the timing budget (see the figures below).

Figures of the model bench with the new pump (``python3 -m waira.bench model
--corner CORNER`` with ``WAIRA_JOBS=1``, schematic blocks with this pump
leaf, the phase-domain model and the RTL acquisition in Icarus, two corners
at a time on a loaded machine):

=======================  ========  ========  =========  ========  ==========
Figure                   tt        slow      slow_cold  fast      Limit
=======================  ========  ========  =========  ========  ==========
hold_step_mv             143.3     134.7     122.6      154.5
hold_up_mhz              35.81     28.26     24.65      45.56     10 or more
hold_down_mhz            13.78     13.23     10.12      13.94     10 or more
kp_ghz_per_v             0.2097    0.1797    0.1944     0.2366
ki_mhz_per_v             14.23     12.83     19.56      14.63
icp_up_ua                52.58     43.90     41.40      63.79
icp_dn_ua                51.68     43.32     40.56      62.43
rp_ohm                   5498      6179      5982       4897
cp_pf                    0.0539    0.0568    0.0568     0.0513
ci_pf                    30.06     33.07     33.05      27.05
jtran_peaking_db         0.022     0.061     0.068      0.057     0.1
jtol_10mhz_uipp          1.5       1.5       1.5        1.5       0.35
dither_uipp              0.124     0.101     0.103      0.142     0.025
acquisition_us           18.57     20.19     19.62      17.41     25
gains run, CPU-s         185       242       240        276
whole bench, CPU-s       556       607       614        1344
=======================  ========  ========  =========  ========  ==========

These runs took the gains with the first window 3 ns after the start and 1 ns
vi windows. The committed gains run starts its windows at 6 ns and reads vi in
2 ns windows. Its forward run at the same band and vf read Kp 0.26% higher,
hold_up_mhz 45.56 and hold_down_mhz 14.00 at fast, and Kp 0.51% lower,
hold_up_mhz 35.71 and hold_down_mhz 13.75 at tt (scratch runs, note on the
system model, Port gains and hold).

The smaller hold is the down move at every corner. It is 13.2 MHz or more at
tt, slow and fast, and 10.1 MHz at slow_cold, which meets the 10 MHz floor but
not the 11 MHz target. slow_cold has the lowest Icp (41 uA), so h is smallest
there. A scratch run of the same ring deck at slow_cold (band and vf of the
bench run, vp at vctl and at four levels below it in the mirrored order, 6 ns
start, 1 ns windows, 203 CPU-s) read 9.17, 9.81, 10.40 and 11.08 MHz down for h
of 0.110, 0.123, 0.135 and 0.150 V. At the bench's own h it reads 0.3 MHz under
the bench, so slow_cold sits on the 10 MHz floor within the spread of the
measurement. About 6.8 kohm (h near 0.15 V) would reach 11 MHz there, at 1.2
times the present step and dither at every corner, which was not run. Every row
of the model bench is met.

The tolerance reads 1.5 UIpp, the top of its search, where it read 0.82 to 0.97
UIpp with Rp at 1 kohm, because the loop's slew rate grows with its
proportional step. The dither misses the timing budget by four to six times.
The model's dither takes the linear Kp over vp ± 0.2 V, while vp now swings by
up to ±Icp·Rp (0.27 to 0.31 V) between transitions, where the ring moves by up
to +178 MHz and -21 MHz (tt, table above), so the lane's dither is likely
larger still and not symmetric. The fast corner's bench cost is mostly its band
ends (1024 CPU-s for 16 runs), where each ring run at fast takes three to four
times as long as at tt.

Rp of 2 kohm
~~~~~~~~~~~~

The peaking figures above were read at seven fixed frequencies from 1 to
30 MHz. The model's finer search (note on the system model, Jitter transfer
peak) found the peak of this loop above that range. The model bench at fast
with Rp 5.6 kohm and Cp 25 fF gave 0.423 dB (876 CPU-s, nbias-ratiometric
band_dac, schematic), and at slow_cold the transfer still rose at 105 MHz,
the end of the search, so the bench failed there. A scan of the loop model
alone on the fast bench's gains, currents and pulse, with only Rp and Cp
changed, gave:

=========  ========  ========  ============  =============  ===============
Corner     Rp        Cp (pF)   hold, linear  peaking (dB)   dither (UIpp)
=========  ========  ========  ============  =============  ===============
fast       1.0 k     0.5       7.5 MHz       0.169          0.033
fast       2.0 k     0.1       15.0 MHz      0.297          0.056
fast       3.0 k     0.05      22.5 MHz      0.455          0.088
fast       5.6 k     0.054     42.0 MHz      0.576          0.162
slow_cold  1.0 k     0.5       4.0 MHz       0.043          0.025
slow_cold  2.0 k     0.1       8.0 MHz       0.051          0.033
slow_cold  3.0 k     0.05      12.0 MHz      0.131          0.048
=========  ========  ========  ============  =============  ===============

The slow_cold lines took the fast pulse, so they show the trend only. No Rp
meets both the 10 MHz hold and 0.1 dB of peaking, and the peaking at fast
misses 0.1 dB even at 1 kohm. Rp is now 2 kohm (rppd w=2u l=15.2u) and Cp
77 fF (cmim w=l=7.2u), which doubles the hold of the 1 kohm pump for the lane
and keeps the peaking at slow_cold within the limit. The pump leaf then reads
Rp 1982 / 2158 / 1772 ohm and Cp 0.104 / 0.112 / 0.096 pF at tt / slow_cold /
fast (loop_filter runs), and the loop model on those values gives 0.134 /
0.085 / 0.195 dB of peaking and 0.044 / 0.035 / 0.051 UIpp of dither. The
holds, the peaking and the dither stay open. The vp varactors rest on the
flat tail of their C-V curve, so a symmetric hold needs a large step and the
upward gain is three times the downward one. A vp port that rests on the
steep part of the curve, or a more linear varactor, would give the hold with a
small step, and both belong to the vco leaf.

Sampler offset
--------------

``benches/offset.sp`` is the deck of the sampler_offset row. It runs one
sampler with the bias block on nbias, an 8 GHz clock at follower level
(600 mVppd, 20 ps edges, 50 ohm) and a DC differential input at vcc - 0.15 V
common mode through 50 ohm. Each output carries copies of the six input pairs
it drives in the lane (four of alexander_pd, two of demux12), each pair over a
held-on npn13G2 and a tail of 3 units (alexander_pd) or 2 units (demux12).

The trip point depends on the previous bit, so the deck gives a prior bit of
60 mV either way at the first clock edge (60 ps), moves the input to the test
value before the master tracks again, and reads the slave's decision of the
second edge (185 ps). An 11-step bisection from +/-32 mV (0.03 mV resolution)
is run after a high and after a low prior bit. offset_mv is the centre of the
two trip points and hysteresis_mv is half their distance. offset_mv is the
value of v(dp) - v(dn) at which the decision flips, so a positive offset means
that dp must sit higher. A run prints no offset_mv when the search does not
bracket the trip point or a prior bit is not taken, and the row then fails.

=====================================  ==========  ==========================================
Figure                                 Value       Run
=====================================  ==========  ==========================================
offset_mv, no mismatch                 0           tt, ``python3 -m waira.sim``
hysteresis_mv, no mismatch             7.64        tt, ``python3 -m waira.sim``
offset_mv mean, 30 samples             -0.80       tt, ``signoff sim ... --samples 30``
offset_mv sigma, 30 samples            7.10        same
offset_mv mean - 3 sigma               -22.1       same (row limit -10)
offset_mv mean + 3 sigma               +20.5       same (row limit +10)
offset_mv range, 30 samples            -15.5 to    same
                                       +12.7
hysteresis_mv range, 30 samples        6.86 to     same
                                       8.44
CPU time, 30 samples                   7.4 min     same, ``-j 2``, 3.8 min wall
=====================================  ==========  ==========================================

The sign and scale were checked at tt with scratch copies of the sampler
(renamed, not committed) and no mismatch:

==============================================  ===============  ==========
Scratch change                                  Expected         offset_mv
==============================================  ===============  ==========
5 mV source in series with QM1's base (dp)      +5.0             +5.33
QM1 Nx=3, QM2 Nx=2                              about -10.5      -13.23
5 mV source in series with QM3's base (hold)    -                +3.73
5 mV source in series with QS1's base (slave)   -                -0.33
RM1 1% longer (mp load)                         -                +0.70
==============================================  ===============  ==========

The area case is Vt ln 1.5 from the saturation currents alone. The larger
device also carries 1.5 times the junction capacitance, which accounts for the
rest. The master's hold pair is referred to the input with a weight of 0.75, so
it matters almost as much as the track pair.

The spread is the kit's npn13G2 mismatch. Twelve samples with only the HBT
mismatch library gave a sigma of 6.0 mV, and twelve with only the resistor
mismatch library 0.7 mV (hand runs of the signoff decks with the other
libraries set to typical). The kit draws each npn13G2 instance's area with a
10% sigma whatever its Nx, which is 2.6 mV of Vbe for each device, so a larger
Nx does not help. Splitting the master's track and hold devices into several
separate instances in parallel should average the draws, which has not been
tried.

Design failures
---------------

pump_op at fast gives mos_max_v 1.3206 V with Rp at 5.6 kohm, 0.6 mV over
the 1.32 V rule (open). It is the Icp pmos of vp in the copy with dn held,
whose vp rests at 1.304 V, Icp·Rp under the deck's vctl of 1.6 V. The bias
block puts vctl at 1.72 V at fast, where the same device sees about 1.21 V,
but the deck's vctl is the rule's case. vce_max_v is 1.28 V and vbc_max_v
0.29 V there, and at slow_cold pump_op gives 1.35 V, 0.04 V and mos_max_v
1.14 V.

The proportional path held only 4.4 to 6.8 MHz with PRBS. A bang-bang pump
is silent on a UI without a transition, so vp holds half of Icp·Rp, and with
Rp at 1 kohm that was less than the lane's start offset and trim tolerance
twice over. The vp varactor's tail makes the down move the smaller one, so
Rp of 5.6 kohm and Cp of 25 fF (see Proportional hold) gave 10.1 to
13.9 MHz down (slow_cold on the 10 MHz floor), but the dither rose from
0.026 to 0.030 UIpp to 0.10 to 0.14 UIpp, and the finer peak search then
read 0.42 dB at fast, so Rp is now 2 kohm (see Rp of 2 kohm) and the holds
are open. A port that rests higher on the varactor's
C-V curve, or a more linear vp varactor, would give the same hold with a
smaller step, and both belong to the vco leaf.

Pump tail drains floated near 1.27 V at fast when disabled. With the tails off,
the switch emitters rose to a few hundred mV under the follower-level bases. A
150 mV drop was added after each follower, and the disabled emitters are now
held at vdd.

Pump up and down differed by 7% at first. The sinks sat 0.15 V lower than the
pmos reference's nmos, and channel-length modulation did the rest. The
reference cascode now takes its base from a replica follower, and the pmos
mirror uses l=2u. The result was 2.7% at tt.

Disabled pump leaked 20 nA in the first bench. That was capacitive feedthrough
of the up and down edges through the off switches, so leakage is now measured
as the held-vi current in a quiet 10 ns window.

Pump leakage is 3.7 nA at the slow corner (125 C), which is open. When disabled,
the pmos mirror gate (pd) rests about 90 mV under vcc because the cascode's
collector leaks from that node, and the 32u wide output pmos passes about 9 nA
there. The cure is a pmos pull-up of pd to vcc, which needs a 2.5 V level
shift of en whose npn13G2 stays within vce_max when off. That shift is not yet
designed.

After en falls, the mirror gate leaves strong inversion slowly. The vi current
then decays roughly as C·n·Vt/t, about 0.3 uA at 10 ns. That is harmless in the
planned sequence, because the pump is only enabled after frequency lock, but the
lane must not expect vi to hold within 1 nA right after a disable.

vi has no DC path when disabled, so a deck that starts from the operating point
must set it, for example ``.ic v(vi)=`` the value of vctl.

The offset deck found no operating point in 7 of 30 mismatch samples ("Transient
op failed, timestep too small" after gmin and source stepping). In sample 3 the
operating point converged with an ideal nbias, and with the bias block when the
output loads were removed, but not with both. A ``.nodeset`` on nbias and on the
slave outputs is now the start guess, and all 30 samples converge.

The first offset deck read the second sample from the operating point. It gave
-2.36 mV or +2.36 mV at tt without mismatch, depending only on the slave's state
at the start, because the slave kicks back into the master as it opens. A prior
bit taken through both latches moves the trip point by 7.64 mV, so the deck now
searches after each prior bit and reports the centre. In the lane this is a
threshold that follows the previous bit that the same sampler took.

The sampler misses the sampler_offset row (open). Over 30 samples at tt the
mean is -0.80 mV and the sigma 7.10 mV, so mean - 3 sigma is -22.1 mV against
-10 mV. The sigma must fall by about 2.2 times. By the square-root rule that is
about five separate instances for each device of the master's track and hold
pairs (not tried), or a different latch. That change belongs to the sampler.
