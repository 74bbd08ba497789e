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
rx_input    vterm                   input common mode, 0.78 vcc (1.95 V at tt)
ctle        inp, inn                from the pads, at vterm
ctle        outp, outn              the data bus, collector level
bias        nbias                   gate of the diode-connected tail unit
bias        vctl                    control reference, 0.64 vcc (1.60 V at tt)
==========  ======================  ================================================

Every leaf also has vcc and vss, and bias has vdd.

Supply currents
---------------

======================  ==============  =============  ===============
Leaf                    vcc at tt       vdd at tt      Deck
======================  ==============  =============  ===============
ctle                    7.99 mA         none           ctle_ac.sp
rx_input (vterm)        0.1 mA          none           computed, vcc/25k
bias                    1.00 mA         0.26 mA        bias_ref.sp
======================  ==============  =============  ===============

The CTLE draws 6.5 mA at slow and slow_cold and 9.8 mA at fast, because its
tails follow the bias current.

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

vctl is an rppd divider from vcc (0.64 vcc, 1 mA) decoupled by 9.6 pF of cmim.
Its source resistance is about 575 ohm at DC, so a DC load of 20 uA moves it by
about 12 mV. Loads that draw more than a few tens of microamperes need their
own follower.

=================  =======  =======  =========  =======  =================
Figure             tt       slow     slow_cold  fast     Deck
=================  =======  =======  =========  =======  =================
nbias_v (V)        0.563    0.589    0.597      0.536    bias_ref.sp
vctl_v (V)         1.600    1.521    1.520      1.679    bias_ref.sp
unit_ua (uA)       100.3    83.2     84.0       121.3    bias_ref.sp
swing_mv (mV)      300.0    280.2    275.9      322.3    bias_ref.sp
vctl_rout_ohm      575      644      626        514      bias_ref.sp
=================  =======  =======  =========  =======  =================

The unit current is measured in a copy of the unit at Vds 0.6 V, and the swing
is the drop of another copy's current over 3 kohm of rppd (w=2u). The unit
current moves by -17% and +21% over the corners, and the swing by -8% and +7%,
which is the vdd spread plus the amplifier offset. Note that a unit with its
drain near 1.1 V sinks about 10% more than 100 uA at tt. In
``bias_startup.sp`` (supplies ramped in 20 ns, 400 ns run) nbias settles to its
operating point with no overshoot at tt and at slow_cold.

Input
-----

Each pad has a 50 ohm rppd (w=10u, which carries the 8 mA of a full-swing
line) to vterm, a diodevdd_2kv to vcc, a diodevss_2kv to vss and a 145 fF
estimate of the pad itself (``capa``, lvs_ignore=open, since the kit's bondpad
model is empty). vterm is an rppd divider from vcc at 100 uA with 8 pF of cmim
to vss.

vterm is set at 0.78 vcc as a compromise between two limits of the CTLE. A
higher common mode lifts the emitters, and so the tail drains, towards 1.32 V.
A lower one raises Vce of the off transistor towards 1.6 V.

The input capacitance is Im(Y)/omega at 8 GHz of one pad of ``rx_input`` on its
own, as the specification row counts it. The column with the CTLE attached is
given for the channel model.

========================  =======  =======  =========  =======  ====================
Figure                    tt       slow     slow_cold  fast     Deck
========================  =======  =======  =========  =======  ====================
input_cap_ff (bare)       212.1    209.7    206.3      215.9    rx_input_cap.sp
input_cap_ctle_ff         258.0    258.8    256.1      255.8    rx_input_cap.sp
r_diff_ohm (DC)           99.9     109.1    108.5      91.5     rx_input_cap.sp
vterm_v                   1.950    1.853    1.853      2.047    rx_input_cap.sp
========================  =======  =======  =========  =======  ====================

CTLE
----

Q1 and Q2 (npn13G2, Nx=8) carry 4 mA each from split tails of 36 units. The
emitters are joined by 50 ohm of rppd and 1.31 pF of cmim, which puts the zero
near 2.4 GHz. The loads are 37.5 ohm of rppd (w=20u), so the full 8 mA makes
the 300 mV of collector level. Nx=8 runs each emitter at 0.5 mA. With Nx=2 the
ohmic emitter and base resistance (about 40 ohm an emitter) held the
undegenerated gain to 2.5 dB and left no room for peaking.

The AC figures drive the pads from ideal sources referred to vterm. The output
pole is where the differential output impedance, with the input at AC ground,
falls 3 dB below its low-frequency value.

=====================  =======  =======  =========  =======  ============
Figure                 tt       slow     slow_cold  fast     Deck
=====================  =======  =======  =========  =======  ============
dc_gain_db             -0.12    -1.03    -0.01      0.51     ctle_ac.sp
gain_8g_db             6.83     5.16     7.41       7.58     ctle_ac.sp
peaking_db             6.95     6.20     7.42       7.07     ctle_ac.sp
peak_freq_ghz          10.5     8.2      9.5        13.3     ctle_ac.sp
out_pole_ghz           16.4     15.1     15.5       17.5     ctle_ac.sp
vce_max_v (op)         1.29     1.27     1.33       1.32     ctle_ac.sp
vbc_max_v (op)         -0.45    -0.51    -0.43      -0.43    ctle_ac.sp
=====================  =======  =======  =========  =======  ============

``ctle_tran.sp`` sends 48 bits at 16 Gb/s (1100101 and then PRBS7 bits, 20 ps
edges) from a 500 mVppd source through 50 ohm per side, which gives 250 mVppd
at the pads. The swing and the eye are taken from 0.5 ns to the end, and the
eye is the inner opening at the best of 25 sampling phases.

=====================  =======  =======  =========  =======  ============
Figure                 tt       slow     slow_cold  fast     Deck
=====================  =======  =======  =========  =======  ============
out_swing_mvpp         530      448      510        603      ctle_tran.sp
eye_height_mv          253      237      267        262      ctle_tran.sp
vce_max_v              1.42     1.38     1.46       1.48     ctle_tran.sp
vbc_max_v              -0.26    -0.34    -0.24      -0.22    ctle_tran.sp
tail_vd_max_v          1.11     1.01     0.97       1.19     ctle_tran.sp
=====================  =======  =======  =========  =======  ============

The same deck with 650 mVppd at the pads (a scratch copy, not in the repository)
gave at fast vce_max_v 1.571 and tail_vd_max_v 1.304, and at slow_cold
vbc_max_v -0.10. Inputs much above 650 mVppd at fast break the tail drain or
the Vce limit.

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
    Tails of 40 units drew 8.9 mA at tt because the units sit at 1.1 V of drain.
    They were cut to 36 units (7.99 mA).

Tail drain at fast
    With vterm at 0.8 vcc and 650 mVppd at the pads, the tail drain reached
    1.357 V at fast. vterm was moved to 0.78 vcc.

Termination decoupling seen as capacitance
    With 4 pF on vterm, the series 50 ohm and decoupling branch added about 39 fF
    to Im(Y)/omega at 8 GHz. The decoupling was raised to 8 pF and the pad
    estimate set to 145 fF.

ngspice conditional expression
    ``let c = a > b ? a : b`` returns a wrong result in ngspice's control
    language. The benches take the larger of two values as
    ``(a + b + abs(a - b)) / 2``.
