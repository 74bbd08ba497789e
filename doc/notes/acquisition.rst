Acquisition model
=================

``waira.acquisition`` is the plant that the sequencer's loops close around in
the logic testbench. It follows the lane's clock phase against every bit the
transmitter sends, and it is stepped once a clk_logic cycle: the testbench
passes the sequencer's outputs in a ``Controls`` and gets back the port bits
in a ``Ports``. Within a cycle the model steps one transmitted bit at a time,
so every data edge, detector event and pump decision is its own, and each
Johnson count is exact. The corner's figures come from a curve file written by
``waira.curves`` from the model bench.

.. code-block:: python

   from waira.acquisition import Plant, Controls, load_curves

   curves = load_curves("tt")
   plant = Plant(curves, seed=1, pattern="prbs31", band=0)
   ports = plant.cycle(Controls(band=3, fd_en=1, pd_en=1, vf_preset=0, fd_trim_up=0, fd_trim_dn=0))
   plant.state()

Interface
---------

===============================  ==========  ====================================================
Plant argument                   Default     Meaning
===============================  ==========  ====================================================
``curves``                       required    from ``load_curves(corner)`` or a curve file's path
``seed``                         1           numpy Generator seed: PRBS start, edge offsets, start phase
``pattern``                      prbs31      prbs31, prbs7 or clock (1010)
``band``                         0           band code before the first cycle
``vf``                           vctl        start vf in volts, ``curves.vf_low_v`` to ``vf_high_v`` or ValueError
``vi``                           vctl        start vi in volts, within vctl +- 0.4 V or ValueError
``tx_ppm``                       0           transmitter rate error from 16 Gb/s
``rj_ui_rms``                    0.01        random jitter of each data edge
``eye_ui``                       measured    eye width that sets the edge spread (0.55 for the slow budget)
``temperature_ramp_k_per_us``    0           warming rate, also settable between cycles as an attribute
``ramp_limit_k``                 none        the ramp stops after this many kelvin
``cf_leak_na``                   0           current into Cf, positive charges vf up
``hold_vf``                      False       vf never moves (no pump, preset, trim or leak)
``clamp_vi``                     False       vi stays at its start value
``no_data``                      False       the transmitter sends zeros
``phase_start_ui``               random      start phase of the data edges against the clock (0 is lock)
``count_start``                  all 0       Johnson codes (c_up, c_dn, f_up, f_dn), any of the 16
``prescaler_start``              (0, 0)      divide-by-32 states of up and dn
``direction_rule``               beyond      ``returning`` takes X at the later edge, for comparison
===============================  ==========  ====================================================

``Controls`` holds band, fd_en, pd_en, vf_preset, fd_trim_up and fd_trim_dn
as integers. ``Ports`` holds the four Johnson codes (fd_up_c, fd_dn_c,
fd_up_f, fd_dn_f as integers 0 to 15, bit 0 the first to set, so the cycle is
0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000), vi_low and vi_high, the two
64-bit words of the cycle (first bit received in bit 0 of the first word) and
clk_logic_ns, the period of that cycle. ``state()`` returns vco_ghz, vf, vi,
vp (volts), phase_ui (wrapped to +-0.5), events_up and events_dn (totals),
slips (whole UI the clock has moved against the data since the start),
temperature_k, time_us and band.

Equations
---------

Phases are in clock UI, half a VCO period. The clock phase theta advances by
2·f·T over each transmitted bit of length T, and the phase of bit k is
psi = theta - k, so psi = 0 puts the data edge on a clk_q crossing (lock).

The VCO frequency is

.. math::

   f = \left[f_{low}(b) + (v_f - v_{ctl} + 0.2\,\mathrm{V})\,
       \frac{f_{high}(b) - f_{low}(b)}{0.4\,\mathrm{V}}\right](1 + \alpha_b \Delta T)
       + K_p (v_p - v_{ctl}) + K_i (v_i - v_{ctl})

with vf held within vctl +- 0.2 V, where the band's ends were measured.

Each data edge lies at psi + d, where d is uniform over +-(1 - eye)/2 (the
channel's edge spread) plus Gaussian random jitter. At each edge the detector
takes X = 1 for frac(psi + d) in [0, 0.5) and Y = 1 in [0.25, 0.75). An event
is a change of Y from one edge to the next. Its X sample comes from the edge
beyond the Y boundary, the one with Y = 1, for the event out and the event back
alike. The event is dn (VCO fast) when the new Y equals that X sample and up
otherwise. The event holds the frequency pump from its edge to the next, as the
detector's output does.

The Alexander decision at each transition is dn where the wrapped phase is 0 or
more and up below it. It drives the phase pump 6 UI later for one bit. The
proportional node (Rp with Cp to vctl) takes the exact step response over the
bit, and vi ramps by Icp·T/Ci within vctl +- 0.4 V. Up and dn use the measured
up and dn currents. vi_low and vi_high are set below vctl - 0.2 V and above
vctl + 0.2 V, a quarter of the span from each end. A curve file with a flags
table gives vi_mon's own levels instead: each flag sets at one level and
clears at another a few mV nearer vctl, as vi stands at the end of each
cycle.

vf moves by If·T/Cf in each bit while fd_en is on and an event holds the pump.
While vf_preset is asserted the frequency pump is off and the preset drives
vf towards its own level with a current that falls linearly from the value
measured with vf held at an end of the travel to zero at the level, so each
bit moves vf by I(vf)·T/Cf. A curve file without a preset table gives the
design's preset instead, a slew at If/Cf to the search level. Where the curve
file says the lane ties the preset off, vf_preset moves nothing and leaves the
frequency pump to fd_en. A rising fd_trim_up or fd_trim_dn moves vf by
0.25 MHz / 2.3 GHz/V (0.109 mV), or by the up and dn steps of a trim table,
only while fd_en is low, because the trim one-shots in fd_pump are gated by
en. The leak adds I·T/Cf each bit.

Each direction's fine count advances its Johnson code once an event. The
coarse count advances once every 32 events through its own prescaler. The
codes use the self-correcting feedback of the project's CMOS divider (bit 1
takes b0 & (b2 | not b3)), which returns every stray code to the cycle within
five events and leaves the cycle unchanged.

The data samplers sample where theta is a whole number plus 0.5. A cycle holds
128 samples (64 VCO periods), so clk_logic is the VCO over 64, and a sample
reads the bit whose edges, offsets included, bracket it.

Measured and assumed
--------------------

``python3 -m waira.curves --logs LOGS`` writes ``waira/data/curves_CORNER.json``
for the four corners from ``LOGS/CORNER/command.log`` of the model bench
(``signoff sim signoff/waira.toml model``), and fails when a log lacks a
figure, vctl_v included. The committed files were written from four runs of
``python3 -m waira.bench model --corner CORNER`` with ``WAIRA_JOBS=1`` on the
PTAT band_dac (schematic), whose outputs were placed as
``LOGS/CORNER/command.log``. Each file keeps its figures in three groups:
measured (printed by the model bench, schematic), derived (computed from
measured figures) and typed (from a document or the bench code, each with its
source in the file).

==============================  ==========  ======================================================
Quantity                        Group       Source
==============================  ==========  ======================================================
band ends at vctl -+ 0.2 V      measured    model bench, each corner
Kp, Ki, Icp up and dn           measured    model bench, at the band holding 8 GHz
eye width                       measured    model bench, peak-distortion eye
Kf of each band                 derived     band ends over 0.4 V
drift of each band              derived     slow against slow_cold, used at every corner
vctl                            measured    model bench, bias operating point (vctl_v)
search level                    derived     bottom of the travel plus drift, see Design failures
vf travel 0.4 V                 typed       model bench code (VF_SWING)
If, Cf, Rp, Cp, Ci              typed       WAIRA architecture, Blocks
vi span +-0.4 V                 typed       WAIRA architecture, Loop budget (+-5 MHz)
trim 0.25 MHz, Kf 2.3 GHz/V     typed       WAIRA architecture, Acquisition and Loop budget
latency 6 UI                    typed       WAIRA architecture, Loop budget
preset level and currents       measured    model bench curve file only, fd_preset run
preset wiring                   measured    model bench curve file only, lane netlist
vi_mon's flag levels            measured    flagged curve file only, vi_mon sweep at tt
trim steps up and dn            measured    flagged curve file only, fd_trim run at tt
==============================  ==========  ======================================================

The following are assumptions of the model, not measurements: the frequency is
linear in vf between the band's two measured ends and vf cannot leave them, vi
cannot leave +-0.4 V, the edge spread is uniform and independent from edge to
edge, the drift of a band code is the same fraction of its frequency at every
corner, the preset's current is linear in vf on each side of its level, a dn
event moves no current while the pump is disabled (the circuit still moves 5
uA for its length, Frequency detector note), a trim moves vf by 0.109 mV
either way where the curve file has no trim table, up and dn events move vf with the mean of fd_pump's two
currents (a copy that gave each its own current locked from the top edge at
slow in 25.18 us, signoff/pending), the detector and the pumps add no delay
beyond the 6 UI of the phase path, and ports change at the cycle boundary.

The model bench does not read these files. It writes a curve file of its own
run, in which Rp, Cp and Ci come from the pump leaf, If and Cf from the
fd_pump leaf, and the drift from ring runs of the search band at -40 and
125 C, all at the bench's corner (System model note, Acquisition). That drift
is given to every band. The same file carries a preset table: fd_pump's
preset level and its current into vf held at vctl - 0.2 V and vctl + 0.2 V
(``fd_preset``, pump disabled and idle, vf_preset at vdd), and whether
fd_pump's vf_preset pin reaches a port of the lane other than a supply in
``spice/cdr.sp`` and ``spice/lane.sp``. The committed files carry no preset
table, so the logic bench runs the design's preset.

=========================  ==========  ==========  ==========  ==========
fd_preset (schematic)      tt          slow        slow_cold   fast
=========================  ==========  ==========  ==========  ==========
level, vf - vctl (mV)      -113.7      -105.2      -103.5      -123.7
current at vctl - 0.2 V    +7.66 uA    +6.02 uA    +7.57 uA    +9.18 uA
current at vctl + 0.2 V    -19.91 uA   -14.78 uA   -14.25 uA   -26.69 uA
=========================  ==========  ==========  ==========  ==========

These came from the deck alone at the committed vctl of each corner (1.6048,
1.5159, 1.4425 and 1.7186 V), 2 to 5 CPU seconds each. The level is read 4 us
after the hold opens at the top of the travel, and agreed within 1 uV
between 20 and 5 ns step limits at tt and fast.

Results
-------

``tests/test_acquisition.py`` holds the checks. The model's own mechanics
are checked on frozen curve files in ``tests/cases`` (``curves_frozen_tt``,
``_slow`` and ``_fast``). They are copies of the tt, slow and fast curve files
that ``waira.curves`` wrote with the first band_dac (nbias units, vctl typed
as 0.64 vcc, commit b22016a), and their ``generated`` field says so. A change
of the product's curves therefore leaves these checks and figures in place.
Every figure in the table below is from the model with the frozen files, and
each was reproduced with them after the product's curves changed.

=============================================  =========================================  ===================
Case (seed 1 unless given)                     Figure                                     Expected
=============================================  =========================================  ===================
tt, band 2, VCO 8.010 GHz, pumps off, 2 us     dn 220, up 140, net dn 80                  4 a us a MHz, 80
tt, band 2, VCO 7.990 GHz, pumps off, 2 us     up 232, dn 152, net up 80                  80
slow curves, eye 0.55 UI, phase loop on,       297 up, 297 dn over 24 us, net 0 in        within +-2
psi started at 0, R12 rule                     each 4 us window (seed 2: 232 and 232)
same with X from the returning edge            nets -12, -22, 0, 2, 0, -10 (seed 2:       the R12 failure
                                               -20, -8, -20, -18, -14, 12)
fast, band 2 at 9.9 GHz (e = 0.24), seed 8,    dn 4091, up 1993                           dn ahead
200 cycles, pumps off
fast, band 5 at 13.2 GHz (e = 0.65), seed 8,   up 2561, dn 2040                           up ahead (alias)
200 cycles, pumps off
tt, band 2 at 8 GHz, PRBS31, 100 cycles        0.506 transitions a bit, 8.000 ns          0.5
fast, band 7 at 16 GHz, PRBS31, 100 cycles     0.254 transitions a bit, 4.000 ns          0.25
=============================================  =========================================  ===================

The checks of the product's curves read ``waira/data``. Each file must load,
hold 8 GHz in some band and keep its search level inside the vf travel. In
each corner's search band (the band holding 8 GHz nearest its middle), a
model started at 8 GHz is ramped by +165 K and by -165 K, and the vf that
brings it back to 8 GHz must lie inside the travel. With the committed files:

=========  ====  ===============  ==========  ===============  ===============  ============
Corner     Band  vf travel (V)    vf, 8 GHz   vf after +165 K  vf after -165 K  Search level
=========  ====  ===============  ==========  ===============  ===============  ============
tt         2     1.405 to 1.805   1.548       1.618            1.481            1.473
slow       5     1.316 to 1.716   1.468       1.485            1.451            1.333
slow_cold  5     1.242 to 1.642   1.409       1.418            1.401            1.251
fast       0     1.519 to 1.919   1.695       1.780            1.616            1.601
=========  ====  ===============  ==========  ===============  ===============  ============

The committed files come from these model bench runs (schematic, PTAT
band_dac, ``WAIRA_JOBS=1``):

==========================  ========  ========  =========  ========
Figure                      tt        slow      slow_cold  fast
==========================  ========  ========  =========  ========
vctl_v                      1.6048    1.5159    1.4425     1.7186
vco_low_ghz                 6.355     5.266     5.228      7.256
vco_high_ghz                11.453    9.222     9.431      13.433
kp_ghz_per_v                0.2125    0.1816    0.1978     0.2390
ki_mhz_per_v                16.23     15.01     22.72      15.73
jtran_peaking_db            0.068     0.059     0.071      0.091
acquisition_us              18.10     21.58     19.68      17.31
cpu_s                       452       482       549        1275
==========================  ========  ========  =========  ========

25 us of lane time (3125 cycles at 8 GHz) took 1.7 to 2.5 CPU seconds in one
Python process on a machine with a load of 10, over five cases (tt locked, slow
at the 0.55 UI eye, tt from 7.9 GHz, fast near 16 GHz, slow_cold band 0).

With both pumps on from a start 135 MHz below 8 GHz (tt, band 2, vf at the
search level, seed 1), the model locked within about 2 us with vi at the top
of its span (2.0 V, vi_high set) and the proportional path carrying about
5 MHz, because the frequency detector falls silent once the phase loop holds.
vi is then re-centred by trims, which act only while fd_en is low.

Flags, trims and the drawn vco
------------------------------

At tt the model bench runs the acquisition once more with the lane as it is
drawn and placed (``waira.drawn_acquisition``, row acquisition_flagged). It
sweeps vi_mon's vi up and back down at 25 mV/us and reads where each flag
crosses vdd/2, runs fd_pump on the cdr's instance line with one 8 ns
trim_up cycle and one trim_dn cycle and reads the move of vf over each, and
runs the band ends and port gains on the vco that ``signoff extract`` gives
from the drawn layout. The curve file then carries the drawn band ends and
gains, a flags table and a trim table, and the RTL sequencer acquires from
both band edges on seeds 1 to 6. The row takes the longest of the 12 cases
and has no figure unless every case passed.

=================================  ==================================
Figure (tt, model bench)           Run of 73931eb outside CI
=================================  ==================================
vi_high set, clear (mV)            +100.9, +95.6
vi_low set, clear (mV)             -106.1, -100.2
trim up, dn (mV)                   +0.107, -0.092
drawn band, Kf                     5, 1.909 GHz/V
drawn Kp, Ki                       0.1036 GHz/V, 7.64 MHz/V
cases locked, time                 12 of 12, at most 21.04 us (top edge, seed 3)
=================================  ==================================

One trim moves the drawn ring by 0.20 MHz up or 0.18 MHz down, inside
vi_mon's window of +-0.76 MHz as the integral port sees it, so the
sequencer re-centres vi in a few trims (frequency detector note, Trims).
The extra runs make the model bench at tt cost 1290 CPU-s against 563 to
651 CPU-s at the other corners (runs of 73931eb beside seven other
benches).

Planted fault
-------------

``tests/faults/cdr_preset_tied.patch`` ties fd_pump's vf_preset pin to vss in
the cdr, as if the instance's last pin were the supply before it. The model
bench reads the lane netlist, finds the preset not wired (preset_wired = 0)
and runs the acquisition without it, so the band search starts with vf where
the edge's start left it. From the top band edge the search then ends in a
band that cannot reach 8 GHz, no frequency lock follows and the acquisition
row has no figure. signoff/waira.toml runs the patch as the fault
cdr_preset_tied on the acquisition row, which reruns the model bench at the
four corners.

=========  ===============================  ====================================
Corner     From the bottom edge             From the top edge
=========  ===============================  ====================================
tt         lock, 18.56 us                   no frequency lock, band 0, 7.48 GHz
slow       lock, 21.32 us                   no frequency lock, band 4, 7.77 GHz
slow_cold  lock, 19.31 us                   no frequency lock, band 3, 7.69 GHz
fast       lock, 17.40 us                   lock, 16.41 us
=========  ===============================  ====================================

tt and fast come from the model bench on a copy of 1f00e3a with the patch
applied (schematic). slow and slow_cold come from the acquisition run alone on
the curve files of clean model bench runs of 1f00e3a with the preset marked
unwired, which is what the patched netlist gives the model bench.

Design failures
---------------

Search level beyond the vf travel
    The architecture puts the search level at the bottom of the vf travel
    plus the full-range drift. With the first band_dac's drift (about
    -1100 ppm/K in the 8 GHz band at slow, 8.9 MHz/K) 165 K needed 1.09 V of
    vf at slow against 0.4 V of travel, so the curve files held the level one
    band step under the top of the travel at every corner. With the PTAT
    band_dac (Oscillator note, Drift over temperature) the drift fits at every
    corner, and the level is the bottom of the travel plus 0.069 V (tt),
    0.017 V (slow), 0.009 V (slow_cold) and 0.082 V (fast). The rule that
    holds the level one band step under the top is kept for a drift that does
    not fit.

Band search climbs to the alias at fast
    With the first band_dac's fast curves and vf at the search level, band 4 runs at
    12.15 GHz (e = 0.52), past the detector's sign limit, and reads slow
    (4275 up and 4125 dn events in 300 cycles with vf_preset, seed 1). A
    signed bisection from code 4 then climbs to code 7, where the phase loop
    holds 16 GHz and the word shows 0.25 transitions a bit, so lock is
    refused although code 0 holds 8 GHz. The search must start at or below
    the code where e stays under 0.5 at the fast corner.

Frequency pump on in lock at the slow eye
    With the slow curves, a 0.55 UI eye, the phase started at lock and both
    pumps on for 3000 cycles (24 us), the model slipped 35 UI (seed 1) and
    73 UI (seed 2) with about 500 events a us in each direction, while the
    same runs with fd_en low slipped none. Jitter events come in pairs whose
    counts cancel, but each event holds the pump until the next data edge, so
    a pair leaves vf moved by the difference of two run lengths (about
    0.17 MHz a UI at this corner). vf then wanders until vi cannot hold the
    phase, and more edges cross Y. At 0.6 and 0.7 UI no edge reached Y and
    nothing moved. The edge spread here is uniform, which puts more edges at
    the extremes than a real channel does, so the figure is pessimistic. The
    sequencer should hold fd_en low once the phase is locked, which is also
    the state in which the trims work.

Tests tied to the product's curves
    When the curve files were regenerated with the PTAT band_dac, eight
    checks of the model failed, because they took their bands and
    frequencies (fast band 5 near 13.2 GHz, band 7 at 16 GHz, slow band 6 at
    8 GHz) from the product's files. Fix: the checks of the model's own
    mechanics read the frozen files described under Results, and only the
    checks of the product's curves read ``waira/data``.

Start outside the travel
    A start vf beyond the travel was accepted, and the band then ran at its
    end. The logic bench's alias_band case asked for 12.0 GHz in code 4 of the
    new fast curves, which ends at 11.63 GHz, and ran at 11.62 GHz with no
    alias. Fix: ``Plant`` refuses a start vf outside the travel and a start vi
    outside its span.

Stray Johnson codes
    Correcting one stage of the ring with an AND or OR of one or two literals
    never brings every stray 4-bit code back in fewer than five events (all
    such corrections were enumerated). The model uses the feedback of the CMOS
    divider, which needs five from 0010 and 0110.

Preset tied off in the lane
    The sequencer asserted vf_preset through PRESET and SEARCH, but
    ``spice/cdr.sp`` tied fd_pump's vf_preset to vss and the lane had no
    such port, while the model slewed vf to the search level whenever the
    logic asked. The band search then ran at whatever vf the lane was left
    with. From the top edge (band 7, vf at vctl + 0.2 V) at tt the bisection
    settled on band 0, which stays under 8 GHz at the top of the travel, and
    the sequencer failed for no frequency lock, while the model bench
    reported 18.5 us. Fix: the model bench reads the preset's wiring from the
    lane netlist and measures the preset itself, each band edge has its own
    row, and the lane carries vf_preset from a port to fd_pump. With the
    preset tied off and wired, the acquisition from the tt model bench's
    curve file gave a failure and 18.00 us from the top, and 18.56 and
    17.86 us from the bottom.

Model and circuit differ
    The fd schematic takes X at the latest data edge, which is the rule that
    R12 rejects. The model uses the R12 rule, and ``direction_rule="returning"``
    gives the circuit's present behaviour.
