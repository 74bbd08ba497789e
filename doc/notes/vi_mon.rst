Integral node monitor: vi_mon
=============================

``vi_mon`` flags the integral node vi when it leaves the middle half of its
span, so that the sequencer can step vf with the trims before vi runs out
(design review R6). vi travels vctl +/- 0.2 V (Signal levels in Blocks and
ports), so the flags are set at vctl - 0.1 V and vctl + 0.1 V. vi carries Ci
(30 pF) and the integral path's whole charge, so only a MOS gate touches it.

The input is a pmos pair, M5 with its gate on vi and M6 with its gate on vctl,
each on its own 10 uA tail (M3, M4) with 18 kohm of rppd (R2) between the two
sources. The branch currents i1 (vi side) and i2 (vctl side) move apart as vi
leaves vctl, and their ratio reaches 1.5 at about 0.1 V, set mostly by the
tail current times R2 and partly by the pair's own n Vt ln 1.5. Because nbias is
a voltage over rppd, the tail current times R2 holds over the resistor
corners. Each pair drain runs through a pmos cascode with its gate on vdd (M7,
M8) and an npn diode (Q1, Q2) into an nmos diode (M9, M10). The cascodes keep
the pair's drain-source voltage and their own under 1.32 V even where one side
of the pair is nearly off.

The comparison is done in the vdd domain on copies of i1 and i2. At node ah a
pmos mirror sources i2 and M24 sinks 1.5 i1, so vi_high is set when
i2 > 1.5 i1. At node al the roles swap and vi_low is set when i1 > 1.5 i2. Two
inverters follow each node. While a flag is clear, one more unit (M16, M26)
adds 1/24 to its sink, and the flag's own inverted output opens it once set
(M15, M25), which gives about 5 mV of hysteresis.

M2 is one 2 um finger of the bias unit and sinks 50 uA from the pmos diode M1
(five tail units) through 16 kohm (R1), which keeps M2's drain under 1.32 V at
every corner. The two npn devices are diodes, so no npn13G2 sees more than a
Vbe.

Ports
-----

=========  =========  ==========================================================
Port       Direction  Use
=========  =========  ==========================================================
vi         in         integral node, gate of M5 only
vctl       in         control reference, gate of M6 only
vi_low     out        cmos, high while vi is under vctl - 0.1 V
vi_high    out        cmos, high while vi is over vctl + 0.1 V
nbias      in         tail reference
vcc        supply     2.5 V, pair, tails and cascodes
vdd        supply     1.2 V, comparison, hysteresis and inverters
vss        supply     0 V
=========  =========  ==========================================================

Placement
---------

vi_mon is placed in ``spice/cdr.sp`` (xvimon) with its gates on vi and vctl.
Its 2.5 V side is on vcc_fd, because the power budget counts it with the
frequency detector (WAIRA architecture, Power budget at typical), and its
1.2 V side is on the cdr's vdd, which the lane ties to vdd_bias. vi_low and
vi_high are ports of cdr and of lane. In the lane testbench each flag drives
one logic input, the inverter of the sweep bench on vdd_word. The lane bench
prints the fraction of the compared window in which each flag is above vdd/2
(vi_low_fraction and vi_high_fraction). No signoff row reads these figures,
and the acquisition model and the logic bench do not use the flags yet.

The lane bench at each corner (schematic, ``python3 -m waira.bench lane``
on the commit that placed vi_mon, one run at a time per corner) gave:

=========================  ============  ============  ============  ============
Figure                     tt            slow          slow_cold     fast
=========================  ============  ============  ============  ============
errors, bits               0 in 349      0 in 277      0 in 277      0 in 285
word errors, word bits     0 in 35       0 in 24       0 in 24       0 in 24
eye (mV, UI)               479.2, 0.900  387.3, 0.889  471.5, 0.876  512.5, 0.893
phase drift (UI)           +0.0020       -0.0223       -0.0464       -0.0051
vi rise (mV)               2.07          3.44          1.73          5.87
held offset (MHz)          +0.83         +2.16         +0.78         +3.08
vi_low_fraction            0             0             0             0
vi_high_fraction           0             0             0             0
vce_max (V)                1.428         1.338         1.449         1.534
mos_stress (V)             1.207         1.198         1.140         1.260
launch (mV, ps)            19.0, 0.65    4.5, 0.54     13.9, 1.10    15.9, 1.55
vcc_fd current (mA)        12.29         10.20         9.90          14.92
vdd_bias current (mA)      0.351         0.290         0.291         0.430
energy (pJ/bit)            16.18         12.71         12.38         20.64
CPU, wall (s)              1654, 1249    1721, 1279    1851, 1429    1935, 1494
=========================  ============  ============  ============  ============

At tt vi stayed between 1.6025 and 1.6059 V, within 2.3 mV of vctl
(1.6036 V at the operating point), and each flag stayed within 0.3 uV of
ground. At every corner the rise of vi over the run is a few mV against the
100 mV to a flag, so both flags stay clear in these short runs and have not
been seen to set in a transistor run. Against the lane without vi_mon
(clean-clone CI run of 3437832) the errors and eye heights at every corner
and the stress figures at tt are unchanged, the held offsets moved by
0.01 MHz at most, the eye width at slow_cold is 0.876 UI against
0.873, and the energy at tt rose by 0.02 pJ/bit, close to the 0.24 mW that
vi_mon draws in its sweep bench. The launch difference of the weighted trims
at tt rose from 12.4 mV and 0.56 ps to 19.0 mV and 0.65 ps, which has not
been explained. The clean-clone CI run of 3d50d9a gave the same figures at
every corner.

Bench
-----

``benches/blocks/vi_mon_sweep.sp`` takes nbias and vctl from the bias block.
vi is a source in series with vctl, held 0.25 V under vctl for 2 us, swept to
0.25 V over vctl at 25 mV/us, held 2 us, swept back and held again, so the
source's current is the leakage of vi. Each flag drives one inverter. A
threshold is vi - vctl where a flag crosses vdd/2, and the hysteresis is the
setting point minus the clearing point. Current is the vcc and vdd current
of the block in the hold at either end, the larger of the two. Leakage is the
larger of the vi currents in the two end holds. mos_max_v is the largest
terminal difference of the 2.5 V domain devices (tails, pair, cascodes,
reference) over the whole sweep. The flags are also read in each end hold, and
every ``meas`` that finds no crossing stops the run.

Results (schematic, ``python3 -m waira.sim benches/blocks/vi_mon_sweep.sp``,
5 ns step limit):

==========================  ==========  ==========  ==========  ==========
Figure                      tt          slow        slow_cold   fast
==========================  ==========  ==========  ==========  ==========
vctl from bias (V)          1.605       1.518       1.508       1.690
vi_high set (mV)            +100.9      +105.6      +87.5       +99.5
vi_high clear (mV)          +95.6       +100.0      +82.3       +94.4
vi_low set (mV)             -106.1      -120.6      -91.7       -102.5
vi_low clear (mV)           -100.1      -113.1      -86.0       -97.1
hysteresis high, low (mV)   5.3, 5.9    5.7, 7.5    5.2, 5.6    5.1, 5.3
vcc current (uA)            75.3        61.5        62.8        92.7
vdd current (uA)            40.5        34.0        29.9        50.5
vi leakage (pA)             39          19          13          59
mos_max_v (V)               0.93        0.87        0.87        1.00
CPU seconds                 16          18          16          18
==========================  ==========  ==========  ==========  ==========

Thresholds are vi - vctl. Every end hold showed vi_low alone at the bottom and
vi_high alone at the top. The setting points sit 8 to 13% inside their nominal
at slow_cold and up to 21% outside (vi_low) at slow, which still leaves 79 mV
or more between each setting point and the end of vi's span. The whole block
takes 93 to 143 uA, under its 0.2 mA budget (WAIRA architecture, Blocks), and
loads vi with 13 to 59 pA of gate leakage, well under the 1 nA on Cf that the
acquisition cases allow (WAIRA architecture, Logic). The mismatch
of the pair and of the copies, and the crossing corners, have not been run.

Step limit
~~~~~~~~~~

The sweep moves vi 0.1 mV in 4 ns, and the flags switch within a few ns. The
deck was run at tt at four limits. The smallest hysteresis at any corner is
5.1 mV, so a tenth of it, 0.5 mV, is the agreement asked for.

=======  ============  ============  ============  ============  =====
Limit    vi_high set   vi_high clr   vi_low set    vi_low clr    CPU s
=======  ============  ============  ============  ============  =====
2 ns     100.854       95.473        -106.058      -100.112      32
5 ns     100.856       95.586        -106.054      -100.137      15
20 ns    100.848       95.620        -106.092      -100.620      5
50 ns    100.388       95.644        -106.142      -100.320      3
=======  ============  ============  ============  ============  =====

5 ns agrees with 2 ns within 0.12 mV on every threshold and hysteresis. 20 ns
moves the vi_low clearing point by 0.51 mV, at the edge of the allowance, and
50 ns moves the vi_high hysteresis by 0.64 mV, so 5 ns is kept.

Design failures
---------------

Pair drain-source voltage over 1.32 V
    With each pair drain straight on an npn diode over an nmos diode, the pair
    device on the far side of a 0.25 V input carried almost nothing, its load
    stack fell, and the device saw 1.34 V (sweep at tt). A pmos cascode with
    its gate on vdd now holds each pair drain near vdd plus a Vsg.

Cascode over 1.32 V
    The cascode alone over the nmos diode had 1.54 V across it at tt. The npn
    diode under each cascode lifts its drain, and the cascode sees 0.80 V.

Reference at slow_cold
    The first tail reference was an nmos a tenth of a unit wide (w=0.4u)
    under an npn cascode with its base on vdd. At slow_cold the cascode left
    0.2 V for the nmos, and after the cascode was replaced by a resistor drop
    the narrow nmos still ran the tails 28% under their tt current while the
    bias unit did not, so the flags were set at +/- 75 mV there. One finger of
    the bias unit into a five-unit pmos diode gave +/- 87 mV.
