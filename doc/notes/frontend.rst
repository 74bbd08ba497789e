Front end
=========

The front end takes the line at the pads, terminates it and equalizes it onto
the collector-level data bus. It has three leaves: ``rx_input`` (termination,
ESD and pad), ``ctle`` (one degenerated npn13G2 pair whose collectors are the
data bus) and ``bias`` (the tail reference ``nbias`` for every CML block and the
control reference ``vctl``).

Every figure below comes from ngspice on the schematic netlists, run with
``python3 -m waira.sim`` on the named deck in ``benches/blocks`` at the named
corner. The CTLE benches load the data bus with six npn13G2 pairs (Nx=2, on a
conducting clock transistor and a 3 mA MOS tail) and 10 fF of wire on each
branch, standing for the four samplers, the frequency detector and the monitor
latch.

Ports
-----

==========  ======================  ================================================
Leaf        Port                    Use
==========  ======================  ================================================
rx_input    padp, padn              pads, 50 ohm each to vterm
rx_input    vterm                   input common mode, 0.88 vcc (2.17 V at tt)
ctle        inp, inn                from the pads, at vterm
ctle        outp, outn              the data bus, collector level
bias        nbias                   gate of the diode-connected tail unit
bias        vctl                    control reference, 0.64 vcc (1.60 V at tt),
                                    regulated, under 11 ohm at tt
==========  ======================  ================================================

Every leaf also has vcc and vss, and bias has vdd.

Supply currents
---------------

======================  ==============  =============  ===============
Leaf                    vcc at tt       vdd at tt      Deck
======================  ==============  =============  ===============
ctle                    8.03 mA         none           ctle_ac.sp
rx_input (vterm)        0.2 mA          none           computed, vcc/12.5k
bias                    1.53 mA         0.26 mA        bias_ref.sp
======================  ==============  =============  ===============

The CTLE draws 6.4 mA at slow, 6.6 mA at slow_cold and 9.9 mA at fast, because
its tails follow the bias current. Its figure includes the 0.13 mA of its
cascode base divider. The bias block draws 1.28 mA (slow) to 1.81 mA (fast)
from vcc.

Bias
----

The reference current is the voltage vdd/4 (four equal rppd in series) forced
across a 3 kohm rppd (``R5``, w=2u, the loads' width) by a two-stage
sg13_lv amplifier. A pmos copy of the current feeds the diode-connected tail
unit ``M9`` (w=4u l=0.5u ng=2), whose gate is ``nbias``. The tail current is
then vdd/(4 R), so a CML swing of tail current times an rppd load stays at
about 300 mV across the sheet-resistance spread and moves only with vdd.
The amplifier tail is set by a resistor, not by the loop, so the block starts
without a start-up circuit. ``C1`` on the amplifier output is the dominant pole.

vctl is regulated at 0.64 vcc. An rppd divider (``R7``, ``R10``, 100 uA) sets
``vref_ctl``, and an npn13G2 pair (``Q1``, ``Q2``, four tail units) compares it
with vctl. The collector of ``Q1`` drives the gate of a wide sg13_lv_pmos pass
device (``M11``, w=120u l=0.13u) whose source and nwell are at vcc and whose
drain is vctl. ``R8`` (1.6 kohm) is a standing load of about 1 mA, so the pass
device sources the pump's current on top of it and can take back up to 1 mA
when a load pushes current into vctl. The collector resistors ``R11`` and
``R12`` drop about the pass device's gate drive at balance. Both they and the
tail follow the rppd sheet, so that drop stays nearly constant over the
corners.

The output pole is dominant. vctl is decoupled by 38 pF of cmim (``C3``) in
series with 4 ohm of rsil (``R9``), whose zero keeps the loop damped at fast,
where the pass device has the most gain. An npn13G2 emitter follower cannot
drive vctl, because its base would have to sit at vctl plus Vbe, about 2.55 V
at slow_cold, which is above vcc.

The pass device has vcc - vctl across it, 0.86 to 0.94 V. At power-up it sees
up to the whole of vcc until vctl is up, 27 to 44 ns after the supplies start
to ramp. This is a start-up transient, not an operating point.

=================  =======  =======  =========  =======  =================
Figure             tt       slow     slow_cold  fast     Deck
=================  =======  =======  =========  =======  =================
nbias_v (V)        0.563    0.589    0.597      0.536    bias_ref.sp
vctl_v (V)         1.605    1.518    1.508      1.690    bias_ref.sp
unit_ua (uA)       100.3    83.2     84.0       121.3    bias_ref.sp
swing_mv (mV)      300.0    280.2    275.9      322.3    bias_ref.sp
vcc_ma             1.53     1.28     1.29       1.81     bias_ref.sp
vdd_ma             0.26     0.22     0.22       0.32     bias_ref.sp
pass_vds_v         0.90     0.86     0.87       0.94     bias_ref.sp
vctl_rout_ohm      10.8     19.0     10.1       6.7      bias_ref.sp
vctl_zpeak_ohm     12.0     19.0     11.6       10.0     bias_ref.sp
vctl_step_mv       1.47     2.62     1.36       0.90     bias_ref.sp
vctl_dip_mv        1.72     2.63     1.64       1.29     bias_ref.sp
vctl_back_mv       0.53     0.94     0.49       0.32     bias_ref.sp
vctl_up_ns         34.2     43.8     42.0       27.4     bias_startup.sp
=================  =======  =======  =========  =======  =================

The unit current is measured in a copy of the unit at Vds 0.6 V, and the swing
is the drop of another copy's current over 3 kohm of rppd (w=2u). The unit
current moves by -17% and +21% over the corners, and the swing by -8% and +7%,
which is the vdd spread plus the amplifier offset. Note that a unit with its
drain near 1.1 V sinks about 10% more than 100 uA at tt.

``vctl_rout_ohm`` is the output resistance at 1 kHz and ``vctl_zpeak_ohm`` the
largest output impedance from 100 kHz to 20 GHz. A peak close to the
low-frequency value means a well damped loop. In ``bias_ref.sp`` a load of
150 uA is sunk from vctl at 10 ns (20 ps edge) and turned into 50 uA pushed into
vctl at 30 ns. ``vctl_step_mv`` is the settled drop under 150 uA,
``vctl_dip_mv`` the largest drop and ``vctl_back_mv`` the settled rise with
50 uA pushed in. At slow (125 C) the loop gain falls with the thermal voltage
and the pass device's mobility, and the 150 uA step moves vctl by 2.6 mV.
vctl sits within 12 mV of 0.64 vcc at every corner. The error comes from the
pass device's gate drive, which differs from the collector resistor drop away
from tt.

In ``bias_startup.sp`` both supplies ramp from zero in 20 ns and the run is
400 ns long. nbias settles with no overshoot, and vctl overshoots its final
value by under 11 mV at every corner. ``vctl_up_ns`` is the time at which vctl
crosses 1.4 V.

Input
-----

Each pad has a 50 ohm rppd (w=10u, which carries the 8 mA of a full-swing
line) to vterm, a diodevdd_2kv to vcc, a diodevss_2kv to vss and a 145 fF
estimate of the pad itself (``capa``, lvs_ignore=open, since the kit's bondpad
model is empty). vterm is an rppd divider from vcc at 200 uA with 8 pF of cmim
to vss. The CTLE's base current pulls it 5 to 40 mV below its unloaded value.

vterm is set at 0.88 vcc, in the middle of a window that the CTLE's static
input sets at slow_cold. Above it, the input transistor on the high pad
saturates (its base is vterm + 0.2 V and its collector vcc - 0.3 V). Below it,
the tail cascode under the low emitter saturates, because its base sits one
Vbe above the 0.36 V that the tail nmos needs for its compliance.
With a pad at vterm + 0.2 V both Vbc stay under 0.19 V at slow_cold. A lower
vterm would also raise Vce of the off input transistor at fast.

The input capacitance is Im(Y)/omega at 8 GHz of one pad of ``rx_input`` on its
own, as the specification row counts it. The column with the CTLE attached is
given for the channel model. ``vterm_loaded_v`` is vterm with the CTLE and its
loads attached.

========================  =======  =======  =========  =======  ====================
Figure                    tt       slow     slow_cold  fast     Deck
========================  =======  =======  =========  =======  ====================
input_cap_ff (bare)       213.4    211.5    207.3      217.0    rx_input_cap.sp
input_cap_ctle_ff         258.8    260.3    256.4      256.2    rx_input_cap.sp
r_diff_ohm (DC)           99.9     109.1    108.5      91.5     rx_input_cap.sp
vterm_v                   2.189    2.082    2.080      2.297    rx_input_cap.sp
vterm_loaded_v            2.174    2.043    2.068      2.292    rx_input_cap.sp
========================  =======  =======  =========  =======  ====================

``tests/faults/rx_pad_cap.patch`` types the pad estimate on padp as 14.5f, a
slip of the decimal point. The model bench's input capacitance run then reads
82.9 fF at tt and 76.8 fF at slow_cold (the same run on a copy with the patch
applied, schematic), and signoff/waira.toml runs the patch as the fault
rx_pad_cap on the input capacitance row.

CTLE
----

Q1 and Q2 (npn13G2, Nx=8) carry 4 mA each from split tails of 42 units. The
emitters are joined by 50 ohm of rppd and 1.31 pF of cmim, which puts the zero
near 2.4 GHz. The loads are 37.5 ohm of rppd (w=20u), so the full 8 mA makes
the 300 mV of collector level. Nx=8 runs each emitter at 0.5 mA. With Nx=2 the
ohmic emitter and base resistance (about 40 ohm an emitter) held the
undegenerated gain to 2.5 dB and left no room for peaking.

Each tail nmos sits under an npn13G2 cascode (``Q3``, ``Q4``, Nx=4), so the
emitters can follow the pads while the nmos drains stay between 0.31 and
0.46 V. The cascode base ``vcas`` is one Vbe plus about 0.4 V, made by ``R4``
from vcc into a diode-connected npn13G2 (``Q5``) over ``R5``, and decoupled by
2 pF of cmim. The diode tracks the cascodes' Vbe over temperature.

The AC figures drive the pads from ideal sources referred to vterm. The output
pole is where the differential output impedance, with the input at AC ground,
falls 3 dB below its low-frequency value. The operating-point rows are taken
with no input and cover the input pair and the cascodes.

=====================  =======  =======  =========  =======  ============
Figure                 tt       slow     slow_cold  fast     Deck
=====================  =======  =======  =========  =======  ============
dc_gain_db             -0.14    -1.10    -0.07      0.49     ctle_ac.sp
gain_8g_db             6.72     4.96     7.29       7.43     ctle_ac.sp
peaking_db             6.86     6.06     7.37       6.94     ctle_ac.sp
peak_freq_ghz          10.7     8.3      9.6        13.6     ctle_ac.sp
out_pole_ghz           16.4     15.1     15.5       17.5     ctle_ac.sp
ctle_vcc_ma            8.03     6.40     6.57       9.90     ctle_ac.sp
tail_vd_v (op)         0.40     0.31     0.36       0.46     ctle_ac.sp
vce_max_v (op)         1.02     0.98     1.08       1.06     ctle_ac.sp
vbc_max_v (op)         -0.06    -0.18    0.12       -0.02    ctle_ac.sp
=====================  =======  =======  =========  =======  ============

``ctle_tran.sp`` runs two copies of the front end side by side. The first sends
48 bits at 16 Gb/s (1100101 and then PRBS7 bits, 20 ps edges) from a 500 mVppd
source through 50 ohm per side, which gives 250 mVppd at the pads. The swing
and the eye are taken from 0.5 ns to the end, and the eye is the inner opening
at the best of 25 sampling phases. The second holds the static swing of the
specification's transmitter: 0.4 V a side open circuit through 50 ohm per side,
which is 800 mVppd across the 100 ohm termination. It starts from a static
zero, holds 16 zeros, 16 ones, four 10 pairs and zeros again. Its ``op`` rows are
the first time point, which is the operating point with the static zero, and
its ``max`` rows cover the whole run. ``static_mos_*`` is the largest terminal
difference of either tail nmos.

=======================  =======  =======  =========  =======  ============
Figure                   tt       slow     slow_cold  fast     Deck
=======================  =======  =======  =========  =======  ============
out_swing_mvpp           523      432      499        597      ctle_tran.sp
eye_height_mv            250      232      262        259      ctle_tran.sp
vce_max_v                1.15     1.07     1.21       1.22     ctle_tran.sp
vbc_max_v                0.01     -0.03    0.16       0.04     ctle_tran.sp
tail_vd_max_v            0.40     0.31     0.36       0.46     ctle_tran.sp
static_in_mvppd          801      836      834        767      ctle_tran.sp
static_vce_op_v          1.20     1.14     1.20       1.29     ctle_tran.sp
static_vbc_op_v          0.17     0.13     0.16       0.19     ctle_tran.sp
static_mos_op_v          0.56     0.59     0.60       0.54     ctle_tran.sp
static_vce_max_v         1.26     1.20     1.29       1.33     ctle_tran.sp
static_vbc_max_v         0.17     0.13     0.21       0.19     ctle_tran.sp
static_mos_max_v         0.56     0.59     0.60       0.54     ctle_tran.sp
static_tail_vd_min_v     0.39     0.31     0.36       0.46     ctle_tran.sp
=======================  =======  =======  =========  =======  ============

The largest tail nmos difference is now its gate (nbias) against source and
bulk. A DC sweep of the static input (scratch deck, not in the repository)
shows that the input transistor's Vbc reaches 0.3 V at slow_cold with a pad
about 0.35 V above vterm, so the front end has about 0.15 V of margin over the
specification's static swing.

Design failures
---------------

Bias output too weak at slow
    The output pmos pair was first w=8u l=2u. At slow the amplifier output sat at
    0.08 V and the unit gave 62 uA. Widening both to w=20u l=1u brought the loop
    back into regulation at every corner.

CTLE gain limited by npn resistance
    With Nx=2 at 4 mA the undegenerated pair gained only 2.5 dB into 37.5 ohm,
    and the gain at 8 GHz stayed under 3 dB for every degeneration tried. Nx=8
    lowers the ohmic part and gives about 7 dB of peaking at 8 GHz.

CTLE current above budget
    Tails of 40 units drew 8.9 mA at tt because the units sat at 1.1 V of drain.
    They were cut to 36 units (7.99 mA).

Tail drain at fast
    With vterm at 0.8 vcc and 650 mVppd at the pads, the tail drain reached
    1.357 V at fast. vterm was moved to 0.78 vcc.

Tail nmos over 1.32 V with the static input
    The lane's operating point at tt, with the transmitter holding a zero, put
    1.43 V across the tail nmos ``M2``, because the emitters follow the higher
    pad and nothing stood between them and the drain. Moving vterm could not fix
    it, since a lower vterm pushes the off transistor's Vce over 1.6 V at fast.
    Each tail got an npn13G2 cascode with a Vbe-tracking base, and vterm was
    raised to 0.88 vcc so that the cascode under the low emitter stays out of
    saturation at slow_cold. ``ctle_tran.sp`` now holds the static swing at
    every corner.

Tail current low under the cascodes
    With the nmos drains at 0.37 V instead of 1.1 V, 36 units gave 6.96 mA at tt
    (``ctle_ac.sp``). The tails were raised to 42 units (8.03 mA with the
    cascode base divider).

Tail drain low at slow
    When the cascode base divider was cut from 0.25 mA to 0.13 mA, the
    cascodes' base current and the Vbe gap between the Nx=1 diode and the Nx=4
    cascodes left the nmos drains at 0.29 V at slow_cold (``ctle_ac.sp``, ``R5``
    12.8 um long) and, after a first step to 15 um, at 0.285 V at slow (scratch
    operating-point sweep). ``R5`` is now 16.5 um, which gives 0.31 V at slow and
    0.46 V at fast.

vctl too soft for the pump
    vctl was a plain rppd divider of about 575 ohm, so the phase pump's 110 uA
    and its proportional current moved it by tens of millivolts. A plain npn13G2
    follower could not be used (its base would be above vcc at slow_cold). An
    npn13G2 error pair driving an sg13_lv_pmos pass device now holds it at
    0.64 vcc with 7 to 19 ohm of output resistance.

vctl step at the limit with a narrower pass device
    With ``M11`` at w=80u the 150 uA step moved vctl by 1.73 mV at tt
    (``bias_ref.sp``). At w=120u it moves 1.47 mV at tt. A 1.25 mA standing load
    in a scratch run still left 2.3 mV at slow, so it was not kept.

Termination decoupling seen as capacitance
    With 4 pF on vterm, the series 50 ohm and decoupling branch added about 39 fF
    to Im(Y)/omega at 8 GHz. The decoupling was raised to 8 pF and the pad
    estimate set to 145 fF.

ngspice conditional expression
    ``let c = a > b ? a : b`` returns a wrong result in ngspice's control
    language. The benches take the larger of two values as
    ``(a + b + abs(a - b)) / 2``.
