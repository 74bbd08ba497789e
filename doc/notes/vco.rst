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
only. Their gain is set by area (vp w=0.7u l=0.5u, vi w=0.15u l=0.15u) and
follows the pmos threshold over the corners.

Every stage output carries the same devices inside the vco except the clock
buffer input: stages 1 and 3 hold a copy of the clk_buf input stage (Nx=1 pair,
175 ohm loads, 1.5 mA tail through 250 ohm) as a dummy. Stages 0 and 2 must
drive exactly one clk_buf each.

band_dac sinks 50, 100 and 200 uA (units of nbias at w=2u l=0.5u) for b0, b1
and b2 through series nmos switches under npn13G2 cascodes. Its own cascode
bias sits on a narrow nmos diode, which lifts the cascode emitters and
which keeps Vce under 1.6 V at fast with iband near 2.1 V. A 1 uA bleed on
each cascode emitter holds an off branch near 1 V. vdd is a port for the
interface only and carries no current.

clk_buf is an Nx=1 pair (1.5 mA, 175 ohm loads) followed by two Nx=2 emitter
followers at 2 mA each. Each MOS tail sits under 250 ohm (pair) or 180 ohm
(followers) of rppd, which drops about 0.4 V at every corner because the tail
current follows the rppd sheet resistance, so no tail drain exceeds 1.32 V.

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
band_dac iband  analog     sink into the vco's iband, about 48 uA a code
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
vbc_max_v            0.233    0.188
mos_max_v            1.270    1.140
icc_min_ma           14.99    10.04
icc_max_ma           15.91    10.66
===================  =======  =========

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
lsb_ua                 48.5     39.7     39.1       59.2     band_dac_codes
i_code7_ua             344.0    281.1    277.0      421.4    band_dac_codes
dnl_max_lsb            0.005    0.005    0.002      0.010    band_dac_codes
vce_max_v (op)         1.369    1.213    1.237      1.519    band_dac_codes
mos_max_v (op)         1.20     1.14     1.14       1.26     band_dac_codes
=====================  =======  =======  =========  =======  ===================

The band_dac current at code 0 is the bleed, 3 to 7 uA. The clk_buf Vbc of
0.333 V at fast is its own load swing, which follows the bias current up at
that corner; the limit applies at slow_cold.

Design failures
---------------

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
