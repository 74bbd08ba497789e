Oscillator: vco, band_dac, clk_buf
==================================

The VCO is a ring of four npn13G2 CML stages with one crossing. Each stage has a
main pair, driven by the previous stage, and a latch pair on its own outputs,
sharing 150 ohm rppd loads. The tails of the two pairs sum to a constant 2 mA,
so the swing stays at collector level while the share of the main pair
(x = main / total) sets the delay. A scratch run with ideal tails at tt gave
4.1 GHz at x = 0.45 and 14.2 GHz at x = 1. The band code and vf move x between
about 0.46 and 0.76.

The main and latch tails are sg13_lv_nmos mirrors under npn13G2 cascodes (base
``vcas``, an npn diode over an nmos diode fed by 22 kohm of rppd from vcc),
because the pair emitters sit near 1.6 V at fast. Two references set them, each
an npn diode over an nmos diode at a fifth of the tail current:

- ``yf`` (fast) collects a fixed pmos current (``MP4``), the band current
  mirrored from ``iband`` (``MP1`` to ``MP2``, 4:11) and one side of the vf
  transconductor.
- ``sl`` (slow) receives 400 uA of total reference from ``MP3`` less a copy of
  the fast reference (``MN2`` under ``QC2``), so main plus latch stays constant.

The vf transconductor is a pmos pair (gates on vf and vctl) with 6 kohm of
rppd between its sources and two 37.5 uA pmos tails. vf sees only gate
leakage, so Cf holds its charge when the frequency pump is off. The vctl side
feeds ``yf``, so frequency rises with vf. The band current sinks from ``iband``,
the drain of the diode ``MP1`` (vcc - 0.63 V at code 0 and vcc - 0.89 V at
code 7, tt), together with a fixed
100 uA floor (``QFL``) that keeps that node away from both rails.

vp and vi act on pmos varactors (gate on the port, source and drain on each
ring output, nwell at vcc), eight of each. A higher port voltage takes the
channel towards depletion, which lowers the load and raises the frequency. The
varactors add no delay to the proportional path and load vp and vi with gates
only. Their gain is set by area (vp w=0.7u l=0.5u, vi w=0.15u l=0.15u) and by
the distance of vctl from their threshold, which the bias block holds over the
corners (see Port gains over the corners).

Every stage output carries the same devices inside the vco except the clock
buffer input: stages 1 and 3 hold a copy of the clk_buf input stage (Nx=1 pair,
175 ohm loads, 1.5 mA tail through 250 ohm) as a dummy. Stages 0 and 2 must
drive exactly one clk_buf each.

band_dac sinks one, two and four units for b0, b1 and b2 through series nmos
switches under npn13G2 cascodes, and an offset that is never switched
(``QC3``, ``MO``). Every current in the leaf is a multiple of nbias, so a move
of the bias reference scales the band current with the ring's own references,
and the temperature slope comes from the ratio of two resistor types.
``MNR`` copies the nbias reference (about 100 uA at tt), and ``MPR`` and
``MPS`` feed it through ``QS`` (Nx=7) into ``RS``, an rsil of about 1.7 kohm.
``QP`` shares the base of ``QS`` and carries ix in ``RP`` (rppd), which is the
reference times R(rsil)/R(rppd) less a small VT term, because the two Vbe
nearly cancel. rsil rises by 3100 ppm/K and rppd by 170 ppm/K, so ix over the
nbias current rises by about 1.6 from -40 to 125 C. ``MPX`` mirrors ix into the
unit reference (``MPC``, 1.7 ix, less a fixed share of nbias taken by
``MCU``) and into the offset (``MPO``, 2.15 ix, less ``MCO``). The subtracted
shares steepen both slopes to what the ring needs in its 8 GHz band (see Drift
over temperature), the offset's more than the unit's. ``MDP`` and ``MDO`` are
the nmos diodes of the two, and ``MI0`` to ``MI2`` and ``MO`` copy them.

``QS`` runs at a lower current density than ``QP``. The difference of their
Vbe then subtracts a little from the rsil drop, so ix moves by slightly more
than the reference, which makes up for the mirrors' own losses (see Bias
tracking). The leaf has no zero-current state and needs no start-up device.
``QCR`` (base on the cascode bias), ``QDS``, ``QDX``, ``QDP`` and ``QDO`` drop
enough voltage that no MOS device sees more than 1.32 V and ``QP`` stays under
1.6 V at fast. The cascode bias sits on a narrow nmos diode, which lifts the
cascode emitters and keeps Vce under 1.6 V at fast with iband near 2.1 V. A
1 uA bleed on each switched cascode emitter holds an off branch near 1 V. vdd
is a port for the interface only and carries no current. The leaf is drawn by
hand, and the generator of the vco benches reads its devices from the netlist
for the rule checks.

clk_buf is an Nx=1 pair (1.5 mA, 175 ohm loads) followed by two Nx=2 emitter
followers at 2 mA each. Each MOS tail sits under 250 ohm (pair) or 180 ohm
(followers) of rppd, which drops about 0.4 V at every corner because the tail
current follows the rppd sheet resistance, so no tail drain exceeds 1.32 V.
clk_buf is drawn by hand. netgen finds its netlist equal to that of the
earlier generated schematic (12 devices), and clk_buf_drive prints the same
figures at tt on both.

Ports
-----

==========  =========  ======================================================
vco port    Level      Use
==========  =========  ======================================================
vf          control    frequency loop, Kf 2.2 to 2.8 GHz/V, gate load only
vp          control    proportional path, varactor gates
vi          control    integral path, varactor gates
iband       analog     band current sink node, vcc - 0.6 to 0.9 V
vctl        control    reference of vf, vp and vi, gate load only
p0p..p3n    collector  stage outputs, p(k+1) 45 degrees after pk
nbias       bias       tail reference
==========  =========  ======================================================

==============  =========  ==================================================
Port            Level      Use
==============  =========  ==================================================
band_dac b0-b2  cmos       band code, b0 the least significant bit
band_dac iband  analog     sink into the vco's iband, 36 uA a code at tt
clk_buf inp/n   collector  from ring stage 0 (clk_i) or 2 (clk_q)
clk_buf outp/n  follower   to the clock pairs, about vcc - 1.0 V
==============  =========  ==================================================

All three leaves also have nbias, vcc and vss, and band_dac has vdd (unused).

Frequency
---------

Every figure is from ngspice on the schematic netlists through the bias block,
with vctl from the bias block and vf, vp and vi as offsets from vctl. Each
stage output is loaded with one frequency detector pair (Nx=2, 1 mA tail),
stages 0 and 2 drive a clk_buf each, and each clk_buf output carries eight
clock pairs (Nx=2, 2 mA tails) and 20 fF of wire. The run starts from the DC
operating point with 1 mA into p0p for 20 ps (``ikick``), lasts 3 ns with a
0.25 ps step limit, and the frequency is 4 over the time between the first and
fifth rising zero crossing of p0p - p0n after 1.5 ns.

The table gives vco_sweep.sp with vf = vctl - 0.2 V, vctl and vctl + 0.2 V
(GHz). Slow and fast were run in two halves (codes 0 to 3 and 4 to 7) from
scratch copies of the deck that differ only in the code list.

====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Code  tt     tt     tt     slow   slow   slow   fast   fast   fast
      low    mid    high   low    mid    high   low    mid    high
====  =====  =====  =====  =====  =====  =====  =====  =====  =====
0     5.84   6.42   6.92   4.66   4.99   5.27   6.94   7.82   8.63 
1     6.72   7.28   7.77   5.19   5.52   5.79   8.29   9.12   9.89 
2     7.57   8.11   8.59   5.71   6.03   6.30   9.55   10.35  11.10
3     8.39   8.92   9.39   6.21   6.52   6.79   10.76  11.54  12.27
4     9.18   9.69   10.15  6.70   7.00   7.26   11.92  12.68  13.39
5     9.95   10.46  10.90  7.17   7.47   7.72   13.06  13.80  14.49
6     10.70  11.19  11.62  7.64   7.93   8.17   14.16  14.87  15.54
7     11.43  11.90  12.32  8.09   8.37   8.61   15.22  15.92  16.55
====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The sweep spans 5.84 to 12.32 GHz at tt, 4.66 to
8.61 GHz at slow and 6.94 to 16.55 GHz at fast, so 7.7 to 8.3 GHz is covered
at all three (slow by codes 6 and 7, fast by code 0). Neighbouring bands
overlap at every code and corner. At tt only code 2 holds 8 GHz, at
vf = vctl - 0.04 V (interpolated between the low and mid points).

vco_gain.sp at tt, band code 3, steps each port around vctl with the others at
vctl (vf by 0.1 V, vp and vi by 0.2 V):

==================  =======
Figure              tt
==================  =======
f_code3_ghz         8.92
kf_ghz_per_v        2.57
kp_ghz_per_v        0.223
ki_ghz_per_v        0.0153
kp_over_ki          14.6
==================  =======

Port gains over the corners
---------------------------

The proportional step of the loop is Kp·Icp·Rp. The first set of figures
below is from the model bench of the clean-clone CI (schematic, band and vf
holding 8 GHz, ports stepped by 0.2 V about vctl). Rp is the rppd of the pump
alone with 50 mV across it at vctl (scratch op run, not committed).

==========================  =======  =======  =========  =======
Figure                      tt       slow     slow_cold  fast
==========================  =======  =======  =========  =======
kp_ghz_per_v                0.2036   0.1866   0.3701     0.1655
icp (uA, mean of up, dn)    52.1     43.6     41.0       63.1
Rp (kohm)                   0.994    1.108    1.082      0.892
Kp·Icp·Rp against tt        1        0.86     1.56       0.88
jtran_peaking_db            0.054    0.050    0.130      0.044
==========================  =======  =======  =========  =======

Cause
~~~~~

The vp and vi varactors work in inversion, on the flat tail of their C-V
curve. A scratch deck (not committed) swept the gate of one vp varactor
(w=0.7u l=0.5u) with source and drain at vcc - 0.14 V, the mean level of a
ring output, and took the gate capacitance from a 1 GHz AC run. The
capacitance falls from about 4.4 fF to 1.3 fF across the threshold.

=====================================  =======  =======  =========  =======
Varactor C-V (scratch deck)            tt       slow     slow_cold  fast
=====================================  =======  =======  =========  =======
Vgs at the middle of the fall (V)      -0.401   -0.392   -0.476     -0.383
Vgs of the port at vctl (V)            -0.755   -0.717   -0.727     -0.795
port below the middle (mV)             354      325      251        412
=====================================  =======  =======  =========  =======

At slow_cold the pmos threshold is about 75 mV higher than at tt, and the port
sits 28 mV closer to the ring, because vctl was 0.64 vcc while the ring hangs
from vcc. The port is then 103 mV closer to the fall, and on that tail the
gain about doubles for every 100 mV. A scratch run of the model bench's ring
deck shows the tail (tt, band 2, vf = vctl - 0.065 V, 2 ps step limit, vp
stepped with vi and vf held, 515 CPU-s with the band search):

==================  =====  =====  =====  =====  =====  =====  =====  =====
vp - vctl (V)       -0.3   -0.2   -0.1   0      +0.1   +0.2   +0.3   +0.4
f (GHz)             8.004  8.006  8.011  8.021  8.042  8.087  8.199  8.381
==================  =====  =====  =====  =====  =====  =====  =====  =====

The vi varactors sit on the same tail, so Ki rises with Kp, and at slow_cold
the integral path adds to the peaking as well (see the mixed vp below).

Design
~~~~~~

vctl, the reference of both ports, now follows the pmos threshold. The top of
the vref_ctl divider in the bias block runs through a pmos diode (``MDV``,
w=160u l=1u ng=8) at about 80 uA, weakly inverted, so its Vsg carries the
threshold's rise at ss and at cold. ``R7`` is now 20.4 um long (from vtop to
vref_ctl) and ``R10`` 75.5 um, which makes vref_ctl 0.79 of vcc - Vsg and
leaves vctl at tt where it was. A passive divider cannot give a threshold
weight lower than its vcc weight, so vctl rises with vcc a little faster than
before. The leaf is ``xschem/bias.sch``, and the devices changed are
``MDV`` (new), ``R7`` and ``R10``. The vco leaf is unchanged.

vctl from the bias operating point of the model bench (``bias_op``), and the
ring's gains from scratch runs of its ring deck (port steps of 0.2 V, 1.5 ns
windows after 2 ns of settling, 2 ps step limit, 160 to 340 CPU-s a run):

================================  =======  =======  =========  =======
Figure                            tt       slow     slow_cold  fast
================================  =======  =======  =========  =======
vctl before (V)                   1.6048   1.5183   1.5078     1.6897
vctl after (V)                    1.6047   1.5159   1.4425     1.7186
band in the ring runs             2        6        4          0
f before (GHz)                    8.02     not run  8.41       7.94
Kp before (GHz/V)                 0.203    not run  0.387      0.166
Ki before (GHz/V)                 0.0128   not run  0.0303     0.0059
f after (GHz)                     8.02     8.06     8.40       7.91
Kp after (GHz/V)                  0.203    0.189    0.201      0.218
Ki after (GHz/V)                  0.0128   0.0129   0.0203     0.0088
================================  =======  =======  =========  =======

tt was not rerun, because vctl moved by 0.1 mV there, and slow was not run
with the old bias. The slow_cold column after the change is a run of the old
bias with vp and vi 65 mV under vctl, which is where the new vctl puts them
(vf stayed at the old vctl). The slow and fast columns after the change are
runs with the new bias.

The model bench was run once with the new bias, at slow_cold
(``python3 -m waira.bench model --corner slow_cold``, schematic, 800 CPU-s).
It picked band 3 for 8 GHz.

=======================  ==========  ==========
Figure (slow_cold)       before      after
=======================  ==========  ==========
kp_ghz_per_v             0.3701      0.1914
ki_mhz_per_v             not given   19.3
icp (uA, mean)           41.0        41.0
jtran_peaking_db         0.130       0.064
jtol_10mhz_uipp          0.97        0.83
dither_uipp              not given   0.024
vco_low_ghz              4.93        4.97
vco_high_ghz             10.70       10.80
=======================  ==========  ==========

Kp·Icp·Rp at slow_cold is now 0.81 of tt (Kp 0.94, Icp 0.79, Rp 1.09 of
their tt values), and Ki is 1.5 times its tt value. At tt the model bench with
the new bias (746 CPU-s) gave kp_ghz_per_v 0.2035, ki_mhz_per_v 12.8,
jtran_peaking_db 0.055, jtol_10mhz_uipp 0.87 and a range of 5.95 to 12.27 GHz,
as before. The model bench was not rerun at slow and fast.

The blocks around vctl were checked at the new vctl. bias_ref.sp was run with
the new bias at every corner and bias_startup.sp at slow_cold and fast, and
scratch
copies of pump_tran.sp and pump_op.sp (not committed) with vctl and the held
vi moved by the same amount as vctl (vctl 1.44 V at slow_cold, 1.72 V at fast,
vi 0.2 V either side):

=====================  =========  =========  =========  =========
Figure                 slow_cold  slow_cold  fast       fast
                       before     after      before     after
=====================  =========  =========  =========  =========
vctl_v (bias_ref)      1.508      1.4425     1.690      1.7186
pass_vds_v             0.87       0.93       0.94       0.91
vctl_step_mv           1.36       1.40       0.90       0.89
vctl_up_ns             42.0       42.4       27.4       27.3
icp_up_ua (pump_tran)  45.4       45.6       60.9       60.7
mismatch_pct           2.2        3.0        3.8        3.3
vp_step_mv             48.8       48.8       53.5       53.4
vce_max_v (pump_op)    not given  1.20       1.28       1.29
vbc_max_v (pump_op)    0          0          not given  0
mos_max_v (pump_op)    not given  1.14       1.26       1.26
=====================  =========  =========  =========  =========

At tt and slow, bias_ref gives vctl 1.6048 and 1.5159 V with the other figures
within 2% of their earlier values (vcc_ma falls by about 0.02 mA, because the
divider now carries about 85 uA). fd_pump, the lane and the vco benches were
not rerun with the new bias.

Estimates
~~~~~~~~~

``waira.model.jtran_peaking_db`` with the default parameters (eye of the
budget, latency 6 UI) and the Kp, Ki and Icp of each corner scaled from tt as
above. The model bench holds Rp at 1 kohm at every corner, so the table also
gives the estimate with Rp at its corner value.

=================================  ==========  ==========
Estimate (model, default eye)      slow_cold   fast
=================================  ==========  ==========
before, Rp 1 kohm                  0.130 dB    0.046 dB
before, Rp at its corner           0.153 dB    0.036 dB
after, Rp 1 kohm                   0.063 dB    0.107 dB
after, Rp at its corner            0.065 dB    0.074 dB
=================================  ==========  ==========

With Rp at its corner, Kp·Icp·Rp against tt becomes 0.87 at slow (ring run),
0.81 at slow_cold (model bench) and 1.17 at fast (ring run). With Rp held at 1 kohm the fast corner reads
Kp·Icp 30% above tt and its estimate exceeds 0.1 dB, because Icp is 21% high
there while Rp is 10% low. The fast row therefore needs the model bench to
take Rp at its corner.

Accumulation varactors (not used)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pmos with its gate on the ring output and its source, drain and nwell on the
port (gate about 0.75 V above the nwell, between depletion and accumulation)
has a steep C-V slope that follows the threshold much less. Scratch copies of
the vco netlist (not committed) were run through the ring deck at a fixed band
with vf at vctl. The first one carried one such device (w=0.7u l=0.5u) on
every output in place of the vi varactors, so one run gave both gains:

======================================  =======  =======  =========  =======
Scratch run                             tt       slow     slow_cold  fast
======================================  =======  =======  =========  =======
band                                    2        6        4          0
f (GHz)                                 7.78     7.85     8.20       7.65
inversion, w=0.7u (GHz/V)               0.191    0.181    0.368      0.153
accumulation, w=0.7u (GHz/V)            0.475    0.354    0.436      0.594
accumulation against tt                 1        0.75     0.92       1.25
======================================  =======  =======  =========  =======

The second copy shared vp between both kinds (inversion w=0.22u and
accumulation w=0.21u, l=0.5u each, vi varactors unchanged):

================  =======  =======  =========  =======
Mixed vp          tt       slow     slow_cold  fast
================  =======  =======  =========  =======
band              2        6        4          0
f (GHz)           8.41     8.35     8.79       8.44
Kp (GHz/V)        0.245    0.197    0.318      0.284
Ki (GHz/V)        0.0143   0.0139   0.0330     0.0076
Kp against tt     1        0.80     1.30       1.16
================  =======  =======  =========  =======

The mixture moved the excess from slow_cold to fast, left slow 20% low and
did nothing for Ki, which grew 2.3 times at slow_cold. Its estimates were
0.085 dB at slow_cold and 0.119 dB at fast with Rp at 1 kohm, and 0.112 and
0.084 dB with Rp at its corner.

Drift over temperature
----------------------

vf must cover one band step plus twice the drift of a fixed band over -40 to
125 C at every corner (WAIRA architecture, Loop budget). With the first
band_dac the 8 GHz band at slow drifted about 8.9 MHz/K (band 6, 1.47 GHz over
165 K, model bench bands at slow and slow_cold, schematic) against 0.54 GHz of
vf travel, and the logic bench's ramp_165k case slipped at -28 K with vf at
the bottom of its travel.

Cause
~~~~~

Every current in the ring derives from nbias: both tails, the 400 uA total,
the fixed part of the fast reference (``MP4``), the floor (``QFL``) and the
first band_dac's units. The share of the main pair therefore does not move
with temperature, and band_dac_codes gave a flat unit (39.7 uA at slow and
39.1 uA at slow_cold). The drift is the ring's own at a fixed share, from the
npn13G2 delay and the latch pair's gain against VT, and it grows with the
share: -445 ppm/K at code 0 to -1162 ppm/K at code 7 (model bench, slow
against slow_cold).

A scratch ring deck (not committed) finds the band current that holds a
frequency at the other temperature. It is vco_gain.sp's circuit and loads with
vf, vp and vi at vctl, an ideal current source in place of band_dac where
given, a 2.8 ns run (4 ns for the first row) with a 0.25 ps step limit, and
the frequency over eight periods after 1.5 ns. The fast process at 125 C is
not a corner and was run with a header of its own (the fast corner's with
``.temp 125``).

==========================================  ===========  ========  ======
Scratch run (schematic)                     Band current  f (GHz)  CPU-s
==========================================  ===========  ========  ======
slow, code 6, first band_dac                241.4 uA     7.930     78
slow_cold, ideal source                     110 uA       7.469     124
                                            140 uA       8.000
                                            170 uA       8.520
fast, code 0, first band_dac                6.8 uA       7.780     45
fast process at 125 C, ideal source         5 uA         7.413     135
                                            40 uA        7.941
                                            75 uA        8.454
==========================================  ===========  ========  ======

At the slow process 7.93 GHz needs 241 uA at 125 C and 136 uA at -40 C
(17.7 MHz/uA at -40 C), a ratio of 1.77. A PTAT current rises by 398/233 =
1.71 over the range, 1.66 with the rppd's own coefficient, so a PTAT unit
cancels most of the drift in the 8 GHz band at slow. At the fast process the
8 GHz band is code 0, which carries only the bleed, and it fell from 7.78 GHz
to about 7.44 GHz (2.1 MHz/K). Holding it needs about 22 uA more at 125 C than at -40 C, which
the offset supplies.

Design
~~~~~~

The unit and the offset of band_dac (see the description above) replace the
nbias units. The leaf is ``xschem/band_dac.sch``. Its devices ``MI0`` to
``MI2`` now take their gate from ``np``, and ``RE``, ``Q1``, ``Q2``, ``QX``,
``QY``, ``MPA``, ``MPB``, ``MST``, ``MPC``, ``QDP``, ``RDP``, ``MDP``, ``MPO``,
``QDO``, ``RDO``, ``MCO``, ``MDO``, ``QC3`` and ``MO`` are new. ``RB``, ``QB``,
``MB``, the cascodes ``QC0`` to ``QC2``, the switches and the bleeds are
unchanged, and so are the vco, bias and clk_buf leaves.

The PTAT core described here was later replaced, because it did not follow
nbias (see Bias tracking). The figures of this section are from the PTAT leaf.

The first version (a scratch subcircuit, not committed) had rppd drops where
``QX``, ``QY``, ``QDP`` and ``QDO`` now sit, and ``MST`` from ``pb`` to vss. Its
currents were within 6 uA of the leaf's. Through the scratch ring deck:

=================================  ===========  ========  ======
First version (schematic)          Band current  f (GHz)  CPU-s
=================================  ===========  ========  ======
slow, code 5                       248.1 uA     7.992     72
slow_cold, code 5                  144.5 uA     8.077     62
fast, code 0                       21.7 uA      8.102     67
fast process at 125 C, code 0      49.5 uA      8.079     74
=================================  ===========  ========  ======

That is -0.52 MHz/K in the 8 GHz band at the slow process and -0.14 MHz/K at
the fast process, against 8.9 and 2.1 MHz/K before. It broke the device rules
(see Design failures), and the drawn leaf was not run through the ring deck.

band_dac_codes.sp and vco_rules.sp were rerun with the new leaf at their
corners (see Device rules and clk_buf and band_dac). The unit rises from
24.3 uA at slow_cold to 40.7 uA at slow, a ratio of 1.67, and the code 0
current (the offset and the bleeds) from 17.3 to 39.5 uA.

The model bench was run at each corner with the new leaf
(``python3 -m waira.bench model --corner C`` with ``WAIRA_JOBS=1``,
schematic). Drift is the log ratio of each band's middle at slow and
slow_cold over 165 K, as ``waira.curves`` derives it:

====  ===============  ===============
Code  before (ppm/K)   after (ppm/K)
====  ===============  ===============
0     -445             -263
1     -637             -191
2     -780             -132
3     -890             -78
4     -980             -41
5     -1052            -18
6     -1112            +12
7     -1162            +31
====  ===============  ===============

The 8 GHz band at slow is now code 5, which drifts -0.14 MHz/K (23 MHz over
165 K) against 8.9 MHz/K in code 6 before. vf travel is the band's high end
less its low end (vctl -+ 0.2 V), the band step is the next code's low end
less this one's, and the drift over 165 K is the code's drift at 8 GHz:

==========================  =======  =======  =========  =======
Figure (model bench)        tt       slow     slow_cold  fast
==========================  =======  =======  =========  =======
band nearest 8 GHz          2        5        5          0
vf travel (GHz)             1.016    0.545    1.069      1.693
band step (GHz)             0.607    0.461    0.422      0.812
drift over 165 K (GHz)      0.174    0.023    0.023      0.347
step plus twice the drift   0.955    0.507    0.468      1.506
vco_low_ghz                 6.36     5.27     5.23       7.26
vco_high_ghz                11.45    9.22     9.43       13.43
kp_ghz_per_v                0.2125   0.1816   0.1978     0.2390
ki_mhz_per_v                16.2     15.0     22.7       15.7
icp_up_ua, icp_dn_ua        52.6,    43.9,    41.4,      63.8,
                            51.7     43.3     40.6       62.4
jtran_peaking_db            0.066    0.055    0.069      0.130
jtol_10mhz_uipp             0.86     0.81     0.83       0.96
dither_uipp                 0.027    0.025    0.025      0.033
CPU-s                       450      449      512        1291
==========================  =======  =======  =========  =======

The travel covers one band step plus twice the drift at every corner. At tt
and fast the drift is the slow process's drift of the same code, as the curve
files take it, because those corners have no partner at another temperature.
The scratch runs of the first version put the fast process's code 0 at
-0.14 MHz/K, below the 2.1 MHz/K (263 ppm/K) that the curve files assume.
Before the change the same benches gave 5.95 to 12.27 GHz at tt, 4.78 to
8.74 GHz at slow, 4.97 to 10.80 GHz at slow_cold and 7.08 to 16.14 GHz at
fast, Kp 0.2036, 0.1866, 0.1914 and 0.1655 GHz/V and Ki 12.8, 12.8, 19.3 and
6.9 MHz/V (slow and fast with the bias before vctl followed the pmos
threshold). 7.7 to 8.3 GHz stays covered at every corner.

The jitter peaking row of this table was taken with the loop filter held
at its drawn values (Rp 1 kohm). With Rp, Cp and Ci measured at the corner on
the pump leaf, as the model bench now takes them, the same leaf gives
0.068 dB at tt, 0.059 at slow, 0.071 at slow_cold and 0.091 dB at fast (model
bench, schematic; Rp 888 ohm at fast), all under the 0.1 dB row, with the
least margin at fast. Held at 1 kohm the fast figure is 0.130 dB, and 0.135 dB
with the first band_dac (438 CPU-s, scratch swap of the band_dac netlist,
Kp 0.244 GHz/V, Ki 17.6 MHz/V, 6.96 to 16.38 GHz). At the other corners Kp moved by 5% or
less and Ki rose by 17 to 27%, which brings Kp/Ki to about 13 at tt against
the planned 16.

The ring runs of the model bench at fast took 54 to 79 CPU-s each with the new
leaf, against 15 to 22 CPU-s with the first band_dac and at the other
corners, so the model bench at fast costs 1291 CPU-s against 438. band_dac
alone at fast (iband at vcc - 0.7 V, code 4, 5 uA into ``pb`` for 50 ps at
1 ns, 2 ps step limit, scratch deck) settles with no sustained oscillation: iband moved 0.51 uA between 3 and 12 ns and
0.1 nA between 30 and 40 ns (6 and 20 CPU-s). A PTAT core still settling
during a 1.4 ns ring run would shift the port gains, so the fast figures need
a check with a longer settling time before they are taken as the leaf's.

The acquisition model's curve files were written from these logs
(``python3 -m waira.curves --logs LOGS``). The logic bench's ramp_165k case
alone (``python3 -m waira.logic_bench --case ramp_165k``, model, 207 CPU-s)
locked at slow on band 5 at 8.0002 GHz and held through the whole 165 K
cooling ramp with no slip, vf ending at 1.457 V in its travel of 1.32 to
1.72 V (1.453 V once the curve files took vctl as measured, acquisition note). The whole logic bench with the new curve files (316 CPU-s)
passed its 14 cases with no unknown bit after reset. Because the fast corner
no longer reaches 16 GHz, the twice_rate case now runs on a test curve file
whose band 7 reaches 16.14 GHz (logic note).

The frequency, port gain and phase tables above were measured with the first
band_dac and were not rerun. At tt the band currents are 18% lower at code 7
and 23 uA higher at code 0, so those tables overstate the top of range and
understate the bottom.

Bias tracking
-------------

The ring's stage tails, its total reference, its floor and the vf
transconductor are all mirrors of nbias, so a common move of nbias cancels in
frequency only if the band current moves with it. The ring at a fixed band and
vf must move by 3 MHz or less for 1% of nbias at every corner (WAIRA
architecture, Loop budget).

band_dac_bias_track.sp is the model bench's ring deck (vco, band_dac, both
clk_buf and the fd) with the bias block on a supply of its own. The bias
reference is a quarter of that supply over ``R5``, so scaling the supply by
1.01 or 0.99 moves the reference current by exactly 1% either way. The nbias
mirrors then move by 1.16 to 1.28% (DC runs of band_dac at the four corners),
because the output pmos of the bias block sees a different Vsd. The deck holds
the band that carries 8 GHz (2 at tt, 5 at slow and slow_cold, 0 at fast) and
finds vf for 8 GHz by one secant step. vf, vp and vi then stay at their
nominal voltages while the bias moves, as Cf and the pump hold them in the
lane, so the move of vctl (0.5 to 0.9 mV for 1%, bias operating point) is part
of the figure. Each run lasts 3 ns at a 2 ps step limit (gear), the limit of
the model bench's gain runs, and the frequency is taken over eight periods of
the clk_buf output after 1.5 ns.

The model bench prints the same case as ``nbias_track_mhz``, the larger of the
two moves, from three ring runs at its own band and vf (nominal, +1% and -1%,
each from its own operating point, 1 ns of settling and a 1.5 ns window).
All three runs find their operating point the same way, since the pure
pseudo-transient's operating point puts the ring 5 to 15 MHz away from
Newton's at tt (note on step limits, Model bench run time). The runs
are trapezoidal at 0.5 ps, since gear at 2 ps read the figure 0.9 MHz low at
tt (same note, Bias tracking). The block bench of this section still runs
gear at 2 ps and was not rerun.

Results
~~~~~~~

Moves in MHz for +1% and then for -1% (``python3 -m waira.sim``, schematic).
The first version had ``QS`` at Nx=3, ``RP`` at 20 um, ``MPC`` at 6.4 um,
``MPO`` at 8.4 um, ``MCU`` at 0.6 um and ``MCO`` at 1.68 um. The second had
``QS`` at Nx=5 and ``RP`` at 18.2 um with the present mirrors, and the present
leaf has ``QS`` at Nx=7 and ``RP`` at 17.1 um. The first three rows were run with vf,
vp and vi tied to vctl, which leaves out the move of vctl. The model bench's
figure holds them fixed, as the present deck does.

====================  =============  =============  =============  =============
Leaf                  tt             slow           slow_cold      fast
====================  =============  =============  =============  =============
PTAT band_dac         -23.2, +23.6   -29.0, +29.3   -28.3, +28.6   -23.7, +23.6
first version         -4.2, +4.1     -2.0, +1.6     not run        not run
Nx=5                  -2.3, +2.0     +0.9, -1.3     not run        -13.4, +12.8
Nx=5, model bench     -4.2, +4.0     -0.4, -0.0     -3.7, +3.5     -15.7, +15.7
present leaf          -2.6, +2.4     +1.6, -1.9     -1.7, +1.4     -15.3, +14.2
present, model bench  -2.6, +2.4     +1.7, -2.1     -1.5, +1.3     -15.0, +15.0
====================  =============  =============  =============  =============

The deck took 219 to 286 CPU-s a corner with the PTAT band_dac and 190 to 236
CPU-s with the present leaf.

Cause
~~~~~

The PTAT unit (VT·ln 8 over an rppd) does not depend on nbias at all, and the
offset (1.4 times PTAT less an nbias mirror) falls when nbias rises. With 1%
more nbias the ring's references grew while the band current stayed or fell,
so the share of the main pair fell and the ring slowed by 23 to 29 MHz.

Design
~~~~~~

band_dac now makes both the unit and the offset from nbias, with the
temperature slope of R(rsil)/R(rppd) (see the description at the top of this
note). The PTAT core (``Q1``, ``Q2``, ``RE``, ``QX``, ``QY``, ``MPA``,
``MPB``, ``MST``) is removed. ``MNR``, ``QCR``, ``MPR``, ``MPS``, ``QDS``,
``QS``, ``RS``, ``QP``, ``RP``, ``QDX``, ``MPX`` and ``MCU`` are new, and
``MPC``, ``MPO`` and ``MCO`` are resized. The sizes hold the unit and the
offset near the PTAT leaf's at slow and slow_cold, so the drift of the 8 GHz
band stays cancelled. Code 5 carries 233 uA at slow and 133 uA at slow_cold
(DC runs), a ratio of 1.75, as with the PTAT leaf, where an ideal source needed
1.77 (see Drift over temperature).

The mirrors lose a little of each move, because their Vds do not follow their
diodes. Where ``QS`` and ``QP`` ran at equal current density, ix moved by
1.05% for 1.18% in the nbias mirrors (DC run at tt), the band current at code 2
by 0.89%, and the ring moved -4.2 MHz at tt. ``QS`` at a lower density than
``QP`` subtracts a VT·ln term from the rsil drop, so ix moves by more than its
reference. DC runs of the leaf (band current at iband = vcc - 0.65 V):

=========================  =======  =======  =========  =======
Move for +1% reference     tt       slow     slow_cold  fast
=========================  =======  =======  =========  =======
nbias mirror (%)           1.19     1.21     1.27       1.16
code 0, Nx=5 (%)           0.97     1.07     0.90       0.80
unit, Nx=5 (%)             1.03     1.07     1.03       0.98
code 0, Nx=7 (%)           1.09     1.18     1.06       0.94
unit, Nx=7 (%)             1.11     1.15     1.12       1.05
=========================  =======  =======  =========  =======

Model bench
~~~~~~~~~~~

``python3 -m waira.bench model --corner C`` with ``WAIRA_JOBS=1`` (schematic,
present leaf). vf travel, band step and drift are taken as in Drift over
temperature.

============================  =========  =========  =========  =========
Figure (model bench)          tt         slow       slow_cold  fast
============================  =========  =========  =========  =========
band nearest 8 GHz            2          5          5          0
vf travel (GHz)               1.014      0.549      1.071      1.685
band step (GHz)               0.607      0.445      0.415      0.794
drift over 165 K (GHz)        0.187      0.029      0.029      0.361
step plus twice the drift     0.981      0.503      0.473      1.516
vco_low_ghz                   6.40       5.24       5.21       7.34
vco_high_ghz                  11.49      9.08       9.30       13.41
nbias_track_mhz               2.60       2.07       1.53       15.00
kp_ghz_per_v                  0.2226     0.1974     0.2144     0.2493
ki_mhz_per_v                  14.6       13.8       20.0       17.0
jtran_peaking_db              0.075      0.068      0.074      0.101
acquisition_us                18.3       20.6       19.6       17.1
band ring runs (CPU-s each)   12 to 19   13 to 25   15 to 28   12 to 20
CPU-s                         484        524        598        509
============================  =========  =========  =========  =========

Drift is the log ratio of each band's middle at slow and slow_cold over 165 K,
as ``waira.curves`` derives it: -273, -202, -142, -92, -53, -22, +1, +22 ppm/K
for codes 0 to 7, against -263 to +31 with the PTAT leaf. The 8 GHz band at
slow (code 5) drifts -22 ppm/K, 29 MHz over 165 K.

vf travel covers one band step plus twice the drift at every corner, and
7.7 to 8.3 GHz stays covered at every corner. At tt and fast the drift is the
slow process's drift of the same code, as in Drift over temperature.
``nbias_track_mhz`` meets 3 MHz at tt, slow and slow_cold and misses at fast
(see Fast corner). Its three ring runs cost 86 to 113 CPU-s a corner.

``jtran_peaking_db`` at fast is 0.101 dB, just over the 0.1 dB row, where the
Nx=5 leaf gave 0.099 dB and the PTAT leaf 0.091 dB (see Drift over
temperature). Kp at fast is 0.249 GHz/V against 0.239 with the PTAT leaf, and
code 0 carries 23.4 uA there against 19.4 uA.

The band edge runs at fast take 12 to 20 CPU-s each with the present leaf,
against 54 to 79 with the PTAT leaf, so the model bench at fast took 509 CPU-s
against 1291. The PTAT core was the slow part, and the present leaf has no
loop of its own. The acquisition model's curve files were not rewritten from
these runs.

Fast corner
~~~~~~~~~~~

At fast the 8 GHz band is code 0, where the band current is the offset alone
(about 23 uA) and the share of the main pair is near its lowest. A scratch
copy of the deck (Nx=5, vf, vp and vi tied to vctl, not committed) moved the
two halves apart. With 1% more reference on the bias of the vco, both clk_buf,
the fd and vctl alone the ring moved -17.0 MHz, and with 1% more on the bias
of band_dac alone it moved +3.9 MHz (three 3 ns runs). Even an offset that
followed nbias exactly would add only about 1.5 MHz, so the ring at its lowest
share slows with its own bias by much more than the band current can restore.
Cancelling it in band_dac would need an offset that moves by about 4% for 1%
of nbias, which would break tt and slow, where the offset is a third and a
sixth of the band current. The fast corner therefore stays outside the 3 MHz
row with this leaf (-15.3 and +14.2 MHz on the deck, 15.0 MHz on the model
bench).

Which part of the ring causes it was not isolated. The latch pair, whose gain
follows the swing (tail current times rppd), is the likely one. The vco leaf
was not changed here.

Phases and current
------------------

vco_skew.sp (band code 3, ports at vctl) takes the eight zero crossings of the
four differential outputs after 2 ns and prints the largest error against equal
steps of a period over eight.

===================  =======  =======  =========  =======
Figure               tt       slow     slow_cold  fast
===================  =======  =======  =========  =======
freq_ghz             8.92     6.52     7.61       11.54
skew_ps              0.026    0.021    0.030      0.031
swing_ppd_mv         552      448      497        644
icc_ma (vco)         12.55    9.91     10.41      15.58
icc_clk_buf_ma       6.18     5.13     5.12       7.51
===================  =======  =======  =========  =======

icc_ma includes the 3.3 mA of the two dummy clk_buf input stages. The band
current itself is drawn from the vco's vcc through ``MP1``, and band_dac's own
vcc carries only its 40 to 55 uA cascode bias.

Device rules
------------

vco_rules.sp takes the DC operating point of the vco, band_dac and both
clk_buf at band codes 0 and 7 with vf at vctl - 0.2 V and vctl + 0.2 V.
clk_buf_drive.sp and band_dac_codes.sp check their own leaf.

===================  =======  =========
Figure (vco_rules)   fast     slow_cold
===================  =======  =========
vce_max_v            1.346    1.067
vbc_max_v            0.149    0.140
mos_max_v            1.260    1.140
icc_min_ma           15.02    10.08
icc_max_ma           15.56    10.47
===================  =======  =========

These figures are with the present band_dac (11 and 9 CPU-s). band_dac draws
0.31 to 0.45 mA from its own vcc at code 7 (0.15 to 0.20 mA with the PTAT
band_dac and 40 to 55 uA with the first one), most of it in the copy of the
nbias reference and in ix and its mirrors.

clk_buf and band_dac
--------------------

clk_buf_drive.sp drives clk_buf at 8 GHz from a ring-like source (2 mA into
150 ohm a side, 20 ps edges) into eight clock pairs and 20 fF a side.
band_dac_codes.sp holds iband at vcc - 0.65 V and steps the code (the rules
also at vcc - 0.5 V and vcc - 0.9 V).

=====================  =======  =======  =========  =======  ===================
Figure                 tt       slow     slow_cold  fast     Deck
=====================  =======  =======  =========  =======  ===================
swing_mvppd            592      509      529        681      clk_buf_drive
cm_below_vcc_v         1.017    0.929    1.056      1.080    clk_buf_drive
delay_ps               7.1      10.3     8.4        4.9      clk_buf_drive
rise_30_70_ps          14.9     22.9     19.3       9.9      clk_buf_drive
icc_ma                 6.14     5.11     5.09       7.45     clk_buf_drive
vce_max_v (op)         1.173    1.067    1.198      1.254    clk_buf_drive
vbc_max_v (op)         0.294    0.260    0.265      0.333    clk_buf_drive
mos_max_v (op)         1.207    1.197    1.068      1.237    clk_buf_drive
i_code0_ua             30.7     37.8     16.4       23.4     band_dac_codes
lsb_ua                 36.1     39.0     23.4       32.5     band_dac_codes
i_code7_ua             283.4    310.9    180.0      250.6    band_dac_codes
dnl_max_lsb            0.006    0.005    0.002      0.012    band_dac_codes
vce_max_v (op)         1.360    1.214    1.224      1.505    band_dac_codes
vbc_max_v (op)         0        0        0.140      0        band_dac_codes
mos_max_v (op)         1.20     1.14     1.14       1.26     band_dac_codes
=====================  =======  =======  =========  =======  ===================

The band_dac rows are with the present leaf (10, 20, 12 and 35 CPU-s). Its
current at code 0 is the offset with the three bleeds. The PTAT band_dac gave
28.4, 39.5, 17.3 and 19.4 uA at code 0 and a unit of 36.0, 40.7, 24.3 and
33.0 uA. The clk_buf Vbc of
0.333 V at fast is its own load swing, which follows the bias current up at
that corner; the limit applies at slow_cold.

Design failures
---------------

Ring drift against vf travel
    The 8 GHz band drifted 8.9 MHz/K at slow, because every ring current
    followed nbias and the ring slows at a fixed share when hot. band_dac's
    unit is now a PTAT current with a PTAT offset (see Drift over
    temperature).

Ring follows nbias
    With the PTAT band_dac the ring moves -13.4 MHz/mV of nbias at tt and
    -14.1 MHz/mV at slow (ring deck with 0.5 mV in series with nbias), of
    which band_dac's offset mirror gives -2.3 and -1.0 MHz/mV and the vco's
    own references the rest, because the band current no longer scales with
    the references. In the lane nbias recovers 0.67 to 0.93 mV after the
    trim, so the ring slows 9 to 13 MHz (lane note, Free run from the
    operating point). The fix is a band current that scales with the ring's
    references again while keeping its temperature coefficient.

Band current against nbias
    The PTAT unit and its offset did not follow nbias, so 1% more bias
    reference slowed the ring by 23 to 29 MHz (band_dac_bias_track.sp at the
    four corners). The unit and the offset are now nbias currents scaled by
    R(rsil)/R(rppd) (see Bias tracking).

Ratio cell at equal current density
    With ``QS`` at Nx=3, ix moved by 1.05% where the nbias mirrors moved by
    1.18%, and the ring moved -4.2 MHz at tt for 1% more reference. ``QS`` now
    runs at a lower current density than ``QP``.

Collector of QP at fast
    Without ``QDX`` the collector of ``QP`` sat one pmos Vsg under vcc, and
    its Vce reached 1.73 V at fast (scratch DC run). ``QDX`` drops one Vbe.

Bias step inside a ring run
    A 1% step of the bias supply, 1.5 ns into a ring run at tt, had not
    reached nbias 8 ns later (scratch run, 102 CPU-s), and the ring itself
    still moved by 30 MHz over its first 5 ns. The model bench therefore
    gives each level of the reference its own operating point.

PTAT core start-up and operating point
    With ``MST`` from ``pb`` to vss the operating point failed at tt at
    -40 C (gmin and source stepping both failed), and with its source on
    ``q1`` it failed at fast. With its source on ``e2`` the first version
    converged at -40, 27 and 125 C of the tt, ss and ff processes (scratch
    op runs). The drawn leaf has the drain on ``c2`` as well, for the MOS
    limit, and converges at the four corners.

Drops under the PTAT mirrors
    rppd drops under the pmos mirrors either left ``MPO`` and ``MST`` at
    1.34 to 1.91 V at fast or, made longer, pushed ``MPC`` towards triode at
    slow and ``Q2`` into saturation (Vbc 0.43 V at slow), which cut the unit
    at 125 C by 10%. npn diodes drop less when hot, where the headroom is
    short, and ``QY`` holds ``Q2``'s collector one Vbe under the cascode bias.

vp and vi gain at slow_cold
    Kp reached 0.370 GHz/V at slow_cold against 0.204 at tt, and the jitter
    transfer peaked at 0.130 dB. The inversion varactors sat 103 mV closer to
    their threshold there. vctl now follows the pmos threshold (see Port gains
    over the corners).

Control pairs at ring level saturate
    Steering pairs under the ring pairs, with bases on vf, would sit with
    their collectors near 1.3 V at slow_cold while vf reaches 1.8 V, so Vbc is
    about 0.5 V. The ports were moved to reference currents and mirrors.

Reference start-up deadlock
    With the cascode bias fed from the pmos reference it biases, nothing
    conducts at power-up. ``vcas`` is fed by an rppd from vcc instead.

Base current on vf
    An npn transconductor on vf drew about 70 nA of base current, which
    drifts Cf (10 pF) by several mV/us with the frequency pump off, tens of
    MHz/us through Kf. The transconductor is now a pmos pair.

Vce and MOS limits at fast
    The band_dac cascodes and the floor cascode reached Vce 1.59 V with iband
    at 2.03 V, the vf dump node sat 1.41 V under vcc, and the total-reference
    cascode reached Vce 1.57 V. The band_dac cascode bias was raised, the
    floor cascode takes its base from ``pt``, the dump diode was narrowed,
    and ``RC0`` drops about 0.2 V in the total-reference cascode's collector.

Off band_dac branch
    An off branch let its cascode emitter float to 1.29 V at slow_cold, close
    to the 1.32 V limit of the switch. A 1 uA bleed holds it near 1 V.

rppd value misread
    Resistors meant as 1 kohm and 0.5 kohm were drawn at w=1u from a
    measurement taken at 2.5 V instead of 1 V, so they came out near 2.5 kohm
    and 1.2 kohm. The fast reference then lost its pmos headroom and the
    band span collapsed at slow (top 7.96 GHz) and at fast (bottom
    7.93 GHz). rppd at w=1u is about 260 ohm/um plus 35 ohm.

Operating point
    With a bench reference for nbias the DC operating point at slow_cold did
    not converge without a nodeset on the ring outputs, and the nodeset then
    broke tt. With the bias block in the bench it converges at every corner
    with no help, so the benches use no nodeset.

ngspice control language
    ``if $name = 'lo'`` never matches, so the sweep unrolls the three vf
    points. ``waira.sim`` needs an absolute ``--out`` folder, because the deck
    includes its header by the path given.
