Frequency detector notes
========================

``fd`` samples two full-rate references at both data edges, X = p0 xor p2 and
Y = p1 xor p3 of the ring phases (clk0 xor clk90 and clk45 xor clk135). An
event is a change of Y from one data edge to the next, and X at the later edge
gives its direction on ``up`` or ``dn``. Y changes where the data phase passes a
Y boundary, nominally 0.25 UI either side of the p2 (clk_q) crossing, so the
boundaries are 0.5 UI apart. With the VCO off 8 GHz the data phase moves 2 UI
per microsecond for every MHz of offset, and a VCO above 8 GHz must give more dn
than up events, which pull vf down.

Schematic
---------

The leaf is drawn by hand with three cells of its own. ``fd_follower`` is the
0.2 mA emitter follower of the ring phases, of y_now and of event.
``cml_quad`` is the six-transistor quad of every reference XOR, latch and
multiplexer. Its tail and loads are drawn beside it on the leaf's sheet, because
they set the current of each stage (0.3 to 0.5 mA). ``fd_and`` is the up and dn
gate, and dn takes turn inverted. The data buffer and the two clock followers
are drawn flat. netgen finds the flattened netlist equal to that of the earlier
generated schematic (195 devices, each device class carrying its model and
sizes).

A whole ``fd_tran`` run costs about an hour of CPU, so the netlists before and
after the redraw were also run on three one-case cuts of that deck
(p100m_1010, m100m_1100 and lock_p02, each with the other five detectors left
out) at tt. Both printed the same figures: net -7 and +7 events at +100 and
-100 MHz, none at lock with the data 0.198 UI from the p2 crossing. Each cut
took 130 to 190 CPU seconds.

Sign bench for R1
-----------------

The design review's finding R1 asks for the sign of up minus down with the VCO
held 1, 10 and 100 MHz above and below 8 GHz on PRBS31, 1010 and 1100 data, and
for no event at lock with the data edges 0.2 UI either side of the clk_q
crossing. The 20 cases ran at tt, one ngspice run and one folder a case under
build/run/fd_r1, three at a time, and ``python3 -m waira.fd_r1`` wrote the table
to build/fd_r1.txt. Each deck holds one ``fd`` loaded by copies of the pump's
input followers, with ideal ring phases and data at collector level through
100 ohm, as in ``fd_tran``. The decks were written by the script that also
wrote the generated fd schematic, and that script was removed when the leaf was
drawn by hand, so the matrix cannot be rerun from the tree until its deck
writer has a place of its own. The drawn leaf has the same netlist (see
Schematic). Up and dn pulses are
counted where they rise through half their swing, from 2 ns on.

==============  =============  ========  ======================  =======
Case            VCO            Data      Data phase at 2 ns      Length
==============  =============  ========  ======================  =======
p1m, m1m        8 GHz +-1 MHz  all 3     +0.2 UI, -0.2 UI        377 ns
p10m, m10m      +-10 MHz       all 3     +0.2 UI, -0.2 UI        39.5 ns
p100m, m100m    +-100 MHz      all 3     +0.2 UI, -0.2 UI        5.75 ns
lock_m02_1010   8 GHz          1010      -0.2 UI                 20 ns
lock_p02_1100   8 GHz          1100      +0.2 UI                 20 ns
==============  =============  ========  ======================  =======

An offset case starts 0.05 UI short of the nominal boundary its offset moves
the phase towards, and runs until the phase has moved 0.75 UI, so it crosses
two boundaries (nominally after 0.05 and 0.55 UI) and ends 0.2 UI past the
second. Starting there is safe because the lock cases at the same phases give
no event. The PRBS31 data (x^31 + x^28 + 1) start at bit 100000 after an
all-ones seed, because the first 10000 bits after that seed hold runs of up to
28 bits and only 0.40 transitions a bit.

An offset case passes when up minus down has the sign opposite to the offset
and a size of 2 or more, the two boundaries the case was built to cross. A
lock case passes only with no up and no dn pulse. A failed run, a missing log
or a count that is not a whole number is a failure. Each case leaves its exit
status in its folder, so a failed case does not stop the others, and make does
not repeat a case until its deck or the ``fd`` netlist changes (remove the
folder to repeat it). The CPU seconds of a case are those of its ngspice
process, as ``waira.sim`` prints them.

Step limit
~~~~~~~~~~

The limit was chosen on one-case cuts of ``fd_tran`` (one detector a deck,
20 ns, tt, schematic) run at 0.5 ps, the limit ``fd_tran`` had, and at 1, 2 and
4 ps. The CPU seconds are those of the whole run (``waira.sim`` and ngspice).
Every cut that ran gave the same counts at every limit, and every event
came on the same data edge. The output pulse moved by at most 1.2 ps at 2 ps,
2% of a UI. At 4 ps two cuts stopped with "Timestep too small" in the p0
follower (``Qf0p``) at 0.54 ns and 3.04 ns. The 0.5 ps cuts repeat the counts
recorded for the whole ``fd_tran`` deck (net -7 at +100 MHz, +7 at -100 MHz, no
event at lock).

=============  ========  ==============================  ==============================
fd_tran cut    up, dn    CPU s at 0.5, 1, 2, 4 ps        event shift at 1, 2, 4 ps (ps)
=============  ========  ==============================  ==============================
p100m_1010     0, 7      359, 232, 158, 134              0.17, 0.53, 0.77
p100m_1100     0, 7      344, 228, 161, 133              0.06, 0.13, 0.25
m100m_1010     7, 0      370, 250, 182, failed           0.18, 0.94, -
m100m_1100     7, 0      372, 243, 181, failed           0.20, 1.23, -
lock_m02       0, 0      340, 217, 171, 148              no event
lock_p02       0, 0      359, 227, 166, 147              no event
=============  ========  ==============================  ==============================

At 100 MHz a data edge moves the phase 0.0125 UI, too coarse to place a
boundary. Three of the R1 decks at 10 MHz (39.5 ns) were therefore also run at
0.5, 1 and 2 ps, where an edge moves the phase 0.00125 UI. The table gives the
data phase at each event, from the p2 crossing.

=============  ========  ==================  ==================  ==================  ===============
R1 deck        up, dn    0.5 ps              1 ps                2 ps                CPU s
=============  ========  ==================  ==================  ==================  ===============
p10m_1010      0, 2      +0.2943, +0.7966    +0.2933, +0.7957    +0.2931, +0.7956    503, 332, 238
p10m_prbs31    0, 2      +0.2881, +0.7981    +0.2881, +0.7981    +0.2881, +0.7981    485, 347, 251
m10m_1010      2, 0      -0.2778, -0.7802    -0.2788, -0.7808    -0.2801, -0.7826    468, 282, 213
=============  ========  ==================  ==================  ==================  ===============

At 2 ps every event phase is within 0.0024 UI of the 0.5 ps run, against the
0.08 UI that the lock cases keep from the nearest event phase, a tenth of which
is 0.008 UI. So 2 ps is the limit for the R1 decks and for ``fd_tran``, at
about half the CPU of 0.5 ps.

The event phases also show where Y changes. With the phase rising the events
came at +0.29 and +0.80 UI, with it falling at -0.28 and -0.78 UI, so each
boundary fires 0.03 to 0.05 UI past its nominal place in the direction of
travel, and the two directions differ by about 0.07 UI. From the lock phases of
+-0.2 UI the first event is 0.08 UI (falling) and 0.09 UI (rising) away at tt,
more than the 0.05 UI asked for under Sampling skew below.

Results
~~~~~~~

The matrix at tt (generated schematic, 2 ps limit) passed all 20 cases. Every
offset case gave exactly the two events of its phase travel, in the expected
direction and with none of the other sign, on PRBS31 as on the periodic
patterns, and both lock cases stayed silent. The 20 runs took 17250 CPU
seconds (4.8 CPU-hours), 1 h 40 min with three at a time on a shared machine.
The six 1 MHz cases take 87% of it. The table is build/fd_r1.txt as written by
that run, with the CPU seconds of each ngspice process.

===============  ========  ========  ====  ====  =====  =========  =======  ======
Case             Offset    Data      up    dn    net    Expected   Result   CPU s
===============  ========  ========  ====  ====  =====  =========  =======  ======
p1m_prbs31       +1 MHz    PRBS31    0     2     -2     net < 0    pass     2357
p1m_1010         +1 MHz    1010      0     2     -2     net < 0    pass     2465
p1m_1100         +1 MHz    1100      0     2     -2     net < 0    pass     2346
m1m_prbs31       -1 MHz    PRBS31    2     0     2      net > 0    pass     2599
m1m_1010         -1 MHz    1010      2     0     2      net > 0    pass     2703
m1m_1100         -1 MHz    1100      2     0     2      net > 0    pass     2574
p10m_prbs31      +10 MHz   PRBS31    0     2     -2     net < 0    pass     261
p10m_1010        +10 MHz   1010      0     2     -2     net < 0    pass     283
p10m_1100        +10 MHz   1100      0     2     -2     net < 0    pass     270
m10m_prbs31      -10 MHz   PRBS31    2     0     2      net > 0    pass     289
m10m_1010        -10 MHz   1010      2     0     2      net > 0    pass     305
m10m_1100        -10 MHz   1100      2     0     2      net > 0    pass     290
p100m_prbs31     +100 MHz  PRBS31    0     2     -2     net < 0    pass     44
p100m_1010       +100 MHz  1010      0     2     -2     net < 0    pass     48
p100m_1100       +100 MHz  1100      0     2     -2     net < 0    pass     39
m100m_prbs31     -100 MHz  PRBS31    2     0     2      net > 0    pass     37
m100m_1010       -100 MHz  1010      2     0     2      net > 0    pass     42
m100m_1100       -100 MHz  1100      2     0     2      net > 0    pass     39
lock_m02_1010    0         1010      0     0     0      no event   pass     136
lock_p02_1100    0         1100      0     0     0      no event   pass     121
===============  ========  ========  ====  ====  =====  =========  =======  ======

The event phases of the 1 and 10 MHz cases repeat those of the step runs on
every pattern, +0.29 and +0.79 UI rising and -0.28 and -0.78 UI falling, within
0.01 UI. At 100 MHz they come 0.01 to 0.03 UI later, because the event waits for
the next data edge and the detector's delay, and the phase moves 0.0125 UI a
UI.

The whole ``fd_tran`` deck, regenerated with the 2 ps limit, gave the same
counts at tt (net -7 at +100 MHz and +7 at -100 MHz on both patterns, no event
at lock) in 3776 CPU seconds. Its six one-case cuts took 1019 CPU seconds
together at the same limit, because in one deck the edges of every detector set
the steps of all six.

Frequency pump
--------------

``fd_pump_tran`` runs twice. The first run (40 ns at the deck's 1 ps step)
holds three pumps at vf = 1.4, 1.6 and 1.8 V (vctl 1.6 V) for the up and dn
currents and the idle and disabled currents, and lets a fourth pump drive its
own Cf for a 1 UI up pulse, a 1 UI dn pulse, the disable step and each trim,
with vf_preset low throughout. The second run (10.2 us, 50 ns step limit)
asserts vf_preset from 100 to 700 ns on the three held pumps and on two free
pumps whose vf is held at 1.4 V and 1.8 V by bench switches until 90 ns.
vctl is a fixed 1.6 V at every corner. Currents into vf are positive.

The table gives the first run at tt for the generated pump without the preset
in the deck as it was before (456 CPU seconds), the same pump in the present
deck (697 CPU seconds), the drawn pump with the preset held low (1188 CPU
seconds for both runs), and the present leaf with its small trims (Trims,
below; 631 CPU-s for both runs, of 73931eb).

==========================  ===================  ===================  ===================  ===================
Figure (vf 1.4, 1.6, 1.8)   without, old deck    without              with preset, low     small trims
==========================  ===================  ===================  ===================  ===================
up (uA)                     19.21, 19.17, 19.12  19.21, 19.17, 19.12  19.21, 19.17, 19.12  19.13, 19.09, 19.04
dn (uA)                     20.97, 20.97, 20.97  20.60, 20.61, 20.61  20.63, 20.63, 20.62  20.65, 20.65, 20.64
enabled, idle (pA)          -4.7, -6.0, -7.0     -8.2, -11.0, -13.4   +264, +173, +117     +35.3, -5.0, +1.5
disabled (pA)               -12.9, -14.8, -16.5  -27.9, -31.4, -34.6  -138, -139, -106     -108, -110, -78
up pulse, 1 UI (uV)         +68.4                +68.5                +53.5                +62.0
dn pulse, 1 UI (uV)         -62.3                -62.5                -61.3                -61.8
disable step (uV)           +5.6                 +6.0                 +5.9                 -0.3
trim up, trim dn (uV)       +741, -303           +737, -307           +731, -302           +102.6, -89.5
vcc, vdd a pump             1.146 mA, 0 uA       1.146 mA, 0 uA       1.177 mA, 41.6 uA    1.177 mA, 55.4 uA
==========================  ===================  ===================  ===================  ===================

In the same deck the preset moves the up and dn currents by 0.1% or less. The
dn figure itself depends on the deck, because its window (2.5 to 3 ns after
the dn edge) is not settled: the operating point gives 21.22 uA for both pumps.
With the preset held low the idle and disabled currents are three to thirty
times those of the pump without it, and the up pulse is 15 uV smaller. The drawn schematic
also carries estimated wire loads (2 fF on gate_on and gate_off, 5 fF on vf),
which may account for the pulse, but the two have not been separated. The
always-on front end and the steered copies add 31 uA on vcc and 42 uA on vdd
to every pump.

With the small trims the second run at tt gave the levels, settling times,
release steps, drive and vcc current of the vf preset table below to the
digits it prints. The held currents moved: -14, -26, -34 pA before the
preset, +1803, +1789, +1767 pA 0.4 to 0.5 us after it and +91, +77, +66 pA
9 to 9.5 us after it (vf at 1.4, 1.6 and 1.8 V).

Trims
~~~~~

A trim moves vf by about 0.1 mV each way, well inside vi_mon's window as
the integral port sees it. Each trim input fires a one-shot of three
inverter delays (l = 0.5 um) while en is low, and both trims steer current
from a source that stays on, so no node that sets the charge floats between
trims.

- trim_up: If stays dumped through a trim, because hold_sel is the inverse
  of en. The one-shot turns on Qgt (0.1 mA), which pulls gate_trim 0.7 V
  down through 7 kohm, the swing of gate_off, onto Mpu3. Mpu3 is 0.4 um
  wide beside the dump switch's 2 um with the same gate level, so it takes
  about a sixth of If into vf for the pulse.
- trim_dn: a 15 uA tail (Mtd) runs all the time through Qds, Nx=4 with its
  base and collector on vdd. Qtd, Nx=1 with its collector on vf, has its
  base on the dn one-shot, which is at 0 V while idle and at vdd during the
  pulse, so Qtd then takes a fifth of the tail. td_e stays one Vbe under
  vdd throughout, and the 15 uA adds to the pump's vdd current.

=======================  ================  ================  ================  ================
fd_trim (mV)             tt                slow              slow_cold         fast
=======================  ================  ================  ================  ================
trim up, dn              +0.107, -0.092    +0.120, -0.088    +0.059, -0.062    +0.120, -0.107
=======================  ================  ================  ================  ================

These are the model bench's ``fd_trim`` deck (the cdr's instance line, one
8 ns trim_up cycle and one trim_dn cycle) run at each corner outside CI on
the tree of 73931eb, schematic. At tt its 2 ps step limit reads within 0.03% of 0.5 ps.
At slow_cold the one-shot's NOR rises slowly into its 0.5 ns pulse, so both
trims are about half size there.

On the tree of 73931eb the lane bench ran error-free at the four corners
outside CI (349, 277, 277 and 285 bits at tt, slow, slow_cold and fast),
with the held offsets and energy per bit of the run before the change to the
digits they print. The lane bench runs no logic, so no trim fires in it. The
model bench at tt locked all 12 cases of acquisition_flagged in at most
21.04 us (Acquisition model note).

vf preset
~~~~~~~~~

Review case C4 needs an input vf_preset that pulls vf to the search level
while it is asserted and leaves vf alone otherwise. The search level is the
bottom of vf's travel, vctl - 0.2 V (Signal levels in Blocks and ports), plus
the full-range drift. The only drift figure recorded so far is the one behind
case C3 of the design review table, one band step plus twice the drift over
1.16 GHz, which with the 0.7 GHz band step of the loop budget (WAIRA
architecture, Loop budget) leaves 0.23 GHz, rppd's 1.4 MHz/K over 165 K. At Kf
= 2.57 GHz/V (``vco_gain``, tt) that is 0.09 V, so the level is vctl - 0.11 V
until the ring's own drift (review finding R14) is measured. A divider of rppd
from vctl (11 kohm over 149 kohm) gives it within 0.1 mV at tt and follows
vctl.

The preset is a follower built on the same front end as ``vi_mon``. A pmos
pair, Mpra with its gate on the search level and Mprb with its gate on vf,
shares a 20 uA tail (Mprt), so vf sees only a gate. Cascodes Mrca and Mrcb,
with their gates at 0.72 vdd (vcg, from Rcg1 and Rcg2), keep the pair's and
their own drain-source voltages under 1.32 V, and the pair currents land in
the nmos diodes Mrna and Mrnb. A copy of the search-level side (Mrsk) sinks
from vf through the npn cascode Qrk, and a copy of the vf side (Mrso) runs
through Qrc and Rrc into the pmos mirror Mrpd and Mrpo, which sources into vf.
With vf under the level the vf side carries more, so the source wins, and the
loop settles where the two copies are equal.

The front end runs whether or not the preset is asserted, so its nodes never
float. vf_preset only steers the two copies: while it is low, Mrk2 and Mrs2
take both copies from vdd, and Mrk1 and Mrs1 are off with about 0.3 V across
them, so Qrk and Qrc carry nothing but leakage.

Results of the second run (schematic, 50 ns step limit). The tt column is
the whole deck (``python3 -m waira.sim benches/blocks/fd_pump_tran.sp``), and
the slow and slow_cold columns a scratch copy of the deck that holds only the
second run. Levels are vf - vctl, and held currents are at vf = 1.4, 1.6 and
1.8 V. At fast that copy found no operating point ("Timestep too small" in
the up follower ``Qfup``), and the whole deck has not been run at any corner
but tt.

================================  =====================  =====================  =====================
Figure                            tt                     slow                   slow_cold
================================  =====================  =====================  =====================
search level (mV)                 -110.0                 -109.9                 -110.0
vf from the bottom (mV)           -113.7                 -113.5                 -115.6
vf from the top (mV)              -111.6                 -102.6                 -111.1
within 10 mV, bottom, top (ns)    237, 379               318, 471               261, 428
release step, bottom, top (uV)    +1949, +1736           +2083, +1286           +1390, +980
drive while asserted (uA)         +7.7, -9.9, -20.0      +6.1, -7.4, -15.8      +7.3, -9.5, -15.7
held, 40 to 75 ns before (pA)     -101, -113, -122       +41, -46, -123         -56, -54, -51
held, 0.4 to 0.5 us after (pA)    +1780, +1766, +1744    +2521, +2427, +2330    +1356, +1348, +1299
held, 9 to 9.5 us after (pA)      +73, +60, +48          +196, +103, +19        +55, +48, +42
vcc while asserted (uA)           21.3                   18.6                   16.0
CPU seconds                       1188 (both runs)       171                    190
================================  =====================  =====================  =====================

The preset takes vf from either end of its travel to within 10 mV in under
0.5 us at every corner run, inside the 1 us that acquisition allows it, and
leaves it within 6 mV of the level at tt and slow_cold and 7.4 mV over it
from the top at slow. Its release step is 1.0 to 2.1 mV, 2.5 to 5.4 MHz
at tt's Kf, which the frequency loop removes in the next step of acquisition.
After release the source mirror's gate relaxes slowly, so the held vf sees
1.3 to 2.5 nA half a microsecond later, falling to 19 to 196 pA after 9 us.
The held current before the preset, 0.05 to 0.12 nA, is larger than the 8 to
35 pA that the pump without the preset draws in the same deck. It is the
lane's whether vf_preset is tied to vss or held low by the logic, because the
front end runs either way and the pin only steers the copies. Wiring the pin
to the logic therefore adds only the tail after each release. The sequencer
releases the preset as it enables the frequency pump, whose 20 uA swamps the
tail, and the phase loop takes over no sooner than one frequency window
(392 cycles of clk_logic, at least 2 us) later.

A scratch deck of three held pumps with the lane's bias leaf (preset from 100
to 700 ns, 50 ns step limit, not committed) gave the tail at vf = vctl - 0.2 V,
the largest of the three levels. The last column integrates an exponential
through the two readings from 2 us after the release on, over the 10 pF of Cf,
at the Kf of each corner's search band.

=========  =====================  ====================  =======================
Corner     0.4 to 0.5 us after    9 to 9.5 us after     vf and ring after 2 us
=========  =====================  ====================  =======================
tt         1789 pA                76 pA                 0.29 mV, 0.72 MHz
slow       2473 pA                323 pA                0.75 mV, 1.02 MHz
slow_cold  1143 pA                59 pA                 0.20 mV, 0.54 MHz
fast       1154 pA                71 pA                 0.22 mV, 0.94 MHz
=========  =====================  ====================  =======================

About 1 MHz at most lies well inside the 5 MHz that vi carries, so the preset
is wired in the lane as drawn. The model bench measures the preset's level and
its currents at each corner (``fd_preset``, Acquisition model note), and the
acquisition model drives vf with them.

Step limit
''''''''''

The second run at tt was run at 5, 20 and 50 ns (1.2 us long) and at 20 and
50 ns (10.2 us long). Every level, settling time and release step agreed
within 0.3 ns and 13 uV, and the held currents within 3% (51 pA of 1.7 nA in
the window after release, 0.03 pA at 9 us), so 50 ns is kept. The second run
costs about 170 to 200 CPU seconds alone. The first run keeps the deck's 1 ps
step, so its figures compare with those taken before the preset.

Design failures
---------------

The failures below were met while building ``fd`` and ``fd_pump``, each with
its cause and fix.

Floating Gilbert inputs
~~~~~~~~~~~~~~~~~~~~~~~

The first ``fd`` netlist stopped at the first time point with "Timestep too
small" on a phase follower. The reference Gilbert cells named their upper-quad
inputs ``p0_p`` while the port is ``p0p``, so four quad bases floated. The
generator now takes explicit port names, and every netlist is checked for nets
with a single connection before it is simulated.

Sampling skew of the references
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 1 mA data buffer, the events of a +100 MHz run (``fd`` alone, tt, 1010)
fell at data edges 0.09 UI before and 0.40 UI after the p2 crossing, so the Y
boundaries sat 0.15 UI late instead of 0.25 UI either side of p2. The XOR
references reach the clock pairs earlier than the buffered data (7 ps against
10 ps), but each sampling latch follows its input with a lag of about 10 ps, so
it samples Y as it was before the clock edge. The data buffer was slowed on
purpose (0.3 mA into 1 kohm) and the clock followers cut to 0.6 mA, which moves
the clock later. The lock window must stay 0.05 UI or more inside both Y
boundaries for the +-0.2 UI lock cases, so this skew has to be checked again at
every corner.

Pump leakage through the dn pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the dn pair driven straight from the 300 mV collector-level input, the off
transistor carried 150 pA into vf at tt while the pump was enabled and idle
(exp(-0.3 V / VT) of 20 uA), which grows to nA at 125 C. The vf-side base now
takes a tap 0.1 V down the follower's resistor, so the off side sits 0.4 V
below. The enabled idle leakage fell to a few pA at tt (``fd_pump_tran``). The
disabled pump has no dn current at all.

Up source out of saturation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The up current first measured 13 uA, because the switch gates swung only down
to vcc - 0.7 V and the source pmos kept 0.09 V across it. The gate driver now
swings 0.7 V from 0.3 V under vcc, so the pmos source keeps about 0.5 V and the
off switch is reverse biased. A 0.8 V swing put the driver pair at Vbc 0.35 V
at tt.

Trim pulse too weak
~~~~~~~~~~~~~~~~~~~

The first trim_up one-shot reached only 0.83 V into a wide switch gate, and the
emitter of the trim cascode floated 0.4 V above its on level while idle, so the
whole pulse was spent discharging it and vf did not move. The NOR pull-ups were
widened, and a 10 uA keep-alive holds that emitter near its on level.

Operating point of the pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump's operating point does not converge with the default solver while the
up current is dumped (idle or disabled), and the cascode bias from a diode npn
made it fail under KLU as well. The bias is now a resistor divider, and every
bench gives ``.nodeset`` hints for ``up_src``, ``gate_on``, ``gate_off`` and
``gate_top`` of each pump instance. The lane deck needs the same hints. KLU is
not used, because the detector's own operating point fails under it.

Floating tail drains while disabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The en switches sit under the tail mirrors, so with en low the dn pair's and the
gate driver's emitter nodes floated up on leakage, and the mirror drains reached
1.34 V at tt and 1.43 V at slow (operating points of ``fd_pump`` with en low).
A 5 uA mirror from each of those nodes straight to vss now keeps them down. The
dn keep-alive flows through the dn pair, so the main dn mirror was cut to keep
the sum at If, and a dn pulse that arrives while the pump is disabled still
moves 5 uA for its length. The cascode bias vcas was lowered to 0.6 vcc for the
same reason, so that the trim sink's floating emitter stays under 1.32 V at
slow_cold.

Preset with an npn pair
~~~~~~~~~~~~~~~~~~~~~~~

A first preset had an npn pair with its vf device diode-connected. Once
released, the pair's emitters were charged from vf through that diode, which
drew 390 pA at vf = 1.8 V 0.5 us after release and 43 pA 9 us after it at tt,
and with 200 kohm from the emitters to vcas 6.4 nA at slow (scratch copies of
``fd_pump`` in a preset test deck). With only the base on vf the leakage fell
to 26 to 187 pA at slow, but the tail npn, its base on the CMOS enable and its
collector one Vbe under the 1.49 V level, sat about 0.5 V into saturation, and
the whole pump bench found no operating point. The pair is now pmos, with its
gate on vf, as in ``vi_mon``.

Switched output mirrors
~~~~~~~~~~~~~~~~~~~~~~~

With the output copies switched off at their sources or gates, the held vf drew
0.2 to 3.4 nA at tt while the preset was off, and vf landed up to 21 mV off the
level. The copies are now steered into vdd while the preset is off, which
brought the held current to about 0.1 nA and the landing error to 4 mV at tt,
with the pair widened from 4 um to 6 um. The held current is still three to
thirty times that of the pump without the preset.

Preset tied off in the lane
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preset was drawn, but ``spice/cdr.sp`` tied fd_pump's vf_preset to vss
for its held current, and the lane had no vf_preset port. The sequencer's
PRESET state therefore did nothing, and from the top band edge the band
search ran with vf at the top of its travel and picked a band that cannot
reach 8 GHz (Acquisition model note, Design failures). The held current was
the lane's all along, since a tied-off pin is a pin held low. The lane and
cdr now carry vf_preset to fd_pump, and the model bench reads the wiring.

The first preset deck of the model bench held up and dn both asserted. With
the pump disabled a dn pulse still moves 5 uA (Floating tail drains while
disabled), and the level came out at vctl - 174 mV against vctl - 114 mV
with both idle. The deck now holds both idle. During the band search the
detector does fire dn events on a fast band, so the lane's preset level moves
down by up to 5 uA over the preset's conductance while they last, which the
acquisition model does not include.

That deck first read the level from an operating point with vf left on the
preset alone. It found no operating point at slow_cold and fast, where the
disabled pump's own nodes stray as in ``fd_pump_tran``. The deck now gives
that bench's hints, takes both currents with vf held, and reads the level
from a transient in which a switch releases vf from the top of its travel.

Operating point of the pump bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the npn-pair presets the operating point of ``fd_pump_tran`` stopped with
"Timestep too small" in the up-source bias npn (``Qpb``), with and without
``rshunt``. The present preset's steered-off cascode emitters (k1, c1) have no
DC path but leakage, and the deck sets ``rshunt=1e12``, which adds vf/1e12, 1.4
to 1.8 pA, to every held-vf current. The deck has not been tried without it.

Trim steps larger than vi_mon's window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

trim_up steered the whole If into vf for its one-shot, and trim_dn switched
a 23 uA tail, so one trim moved vf by +0.706 and -0.311 mV at tt against the
0.109 mV that the sequencer and the acquisition model were designed for. On
the drawn ring a trim_up was 1.35 MHz against vi_mon's window of +-0.76 MHz
as the integral port sees it, so the sequencer's trims carried vi across the
window and hunted through PHASE, and the acquisition at tt with the flags
took up to 31.99 us against 25. Fix: the trims of the Trims section above.

Trim dn charge from a floating emitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switched trim_dn tail left its npn cascode's emitter on leakage between
trims, and the pulse first had to pull it down, partly through the cascode
from vf. The dn step therefore followed the leakage: with the tail cut to
7.5 uA it read -0.112 mV at tt with the default gmin and -0.033 mV with gmin
at 1e-10 S, and the old leaf's -0.311 mV read -0.225. A dn pair that kept
the tail on but moved the dump's base through a resistor spent the pulse
slewing the emitter, and gave -0.014 mV at slow_cold. Fix: the tail is
shared with Qds on vdd and never stops, and only Qtd's base moves. Its dn
steps read within 4% of each other with either gmin at every corner.

Operating point of the model bench's pump decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``fd_pump`` and ``fd_preset`` decks of the model bench found an
operating point or not as single devices of the leaf changed: the first
Newton step went to NaN in the npn self-heating, after which gmin and source
stepping failed too. A trim leaf with its own pmos source thus found none at
slow_cold and fast, and resizing only the trim_dn tail of the old leaf lost
it at slow_cold. Raising gmin alone, ``.nodeset`` hints, ``noopiter`` and
more steps each fixed some cases and broke others, and the pure transient
operating point ended in unsettled states (70 uA of up current at tt). The
three pump decks now hold nbias at its level in the operating point of the
bias cell and the front end, which the model bench already solves for vctl,
and set gmin to 1e-10 S. On four leaves (the old one, two earlier trim
designs and the present one), at four corners and with vctl moved by 0,
+1, -1 and +3 mV, the two decks found all 128 operating points, with the
currents within 2e-5 of those at the default gmin where both were found.
The figures of ``fd_pump_tran``, which has its own bias, are unchanged by
this.
