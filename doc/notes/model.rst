System model
============

The system model turns block figures into the link's eye and loop figures.
It has two parts: a peak-distortion eye of the sampled pulse response
(``waira/model.py``) and a phase-domain model of the clock recovery loop,
stepped one UI at a time (``waira/loop.py``). Both are checked by
``tests/test_model.py``.

Peak-distortion eye
-------------------

``pulse_response_eye(pulse, samples_per_ui, offset_mv=0, jitter_uipp=0)``
takes the differential response to a one-UI pulse minus the response to no
pulse, sampled at any rate of 2 or more samples a UI (the rate need not be
whole). Cursors are read by linear interpolation on a grid of 1/256 UI
within 1 UI of the peak, and the pulse is taken as zero outside the record.

At each sampling phase the worst-case opening is the main cursor minus the
sum of the magnitudes of all other cursors. Because the one and zero levels
lie symmetrically about zero differential, the worst one and worst zero are
half this opening either side of zero. The height is the opening at the best
phase. The width is the span of phases around the best one where the
opening exceeds twice the threshold (zero, or ``offset_mv``), with the
crossings interpolated. With ``jitter_uipp`` the height is the worst opening
over that span around the best centre, and the width is reduced by it.

A pulse holding NaN or infinite samples, shorter than 3 UI, with fewer than 2
samples a UI, of more than one dimension, or without a positive peak raises
``ValueError``. A closed eye returns a negative height and zero width.

Loop model
----------

Phases are time shifts in UI. The clock phase is the edge sampler's delay
and the input phase the data edges' delay, so a positive error means the
clock is late and the detector asks for up. Each UI with a data transition
gives one Alexander decision, the sign of the error wrapped to +/-0.5 UI
with the random jitter of that edge added. The decision drives the pump
``latency_ui`` UI later for exactly one UI. The proportional node (Rp and Cp
in parallel to vctl) and the integral node (Ci) are updated with the exact
solution for a constant current over the UI, and the phase moves by the
VCO's mean frequency deviation over that UI divided by 8 GHz.

======================  ===========  ==========================================
Parameter (dict key)    Default      Meaning
======================  ===========  ==========================================
``bit_rate_hz``         16e9         the VCO runs at half of it
``icp_a``               50e-6        pump current into each node
``rp_ohm``              1e3          proportional resistor
``cp_f``                0.5e-12      capacitor across Rp
``ci_f``                30e-12       integral capacitor (``math.inf`` removes it)
``kp_hz_per_v``         0.2e9        VCO gain of the vp port
``n``                   16           Ki = Kp/N
``ki_hz_per_v``         Kp/N         overrides N when given
``latency_ui``          6            decision to pump current
``rj_ui_rms``           0.01         random jitter of each data edge
``pattern``             prbs31       prbs7, prbs31 or clock (1010)
``seed``                1            PRBS start state and random jitter
======================  ===========  ==========================================

The eye keys are ``pulse_v``, ``samples_per_ui``, ``offset_mv`` (default 10),
``eye_width_ui`` and ``eye_height_mv``. Any other key raises, so a misspelt
bench figure never falls back to a default.

Figures
-------

Every function takes one dict of parameters.

=======================  =====  ===================================================================
Function                 Unit   Returns
=======================  =====  ===================================================================
``model_eye_height_mv``  mV     worst-case height at the best phase, from ``pulse_v``
``model_eye_width_ui``   UI     worst-case width at zero threshold, from ``pulse_v``
``jtran_peaking_db``     dB     largest jitter transfer at 0.1 UIpp (see Jitter transfer peak)
``jtol_10mhz_uipp``      UIpp   largest 10 MHz sinusoidal jitter with a positive timing margin
``dither_uipp``          UIpp   clock phase peak to peak over 32768 UI in lock, after 30000 UI
=======================  =====  ===================================================================

The transfer at each frequency is a separate run of 100000 UI to settle,
followed by whole jitter periods in which both phases are projected on the
jitter tone. The peak is searched as described under Jitter transfer peak.

The jitter tolerance is found by bisection to 0.002 UIpp between 0 and
1.5 UIpp. An amplitude passes when::

    2 max|e| + 2 x 7.034 x RJ + offset width <= eye width

where e is the clock minus the input phase over 25000 UI of whole jitter
periods after 30000 UI, 7.034 is the Gaussian tail at 1e-12 on each side and
the offset width is the eye width lost at a threshold of ``offset_mv``. With
``pulse_v`` both widths come from the pulse. Without it, ``eye_width_ui`` and
``eye_height_mv`` must be given and the eye is taken as a diamond, which
loses 2 x offset / height of its width. The estimate assumes that the data
sampler sits at the eye centre when the edge sampler sits on the median
crossing, that the tracking error and the random jitter add linearly, that
the random jitter is Gaussian and independent from edge to edge, that one
decision a UI stands for the half-rate detector's two a clock period, and
that the sampler itself has no metastability. Cycle slips are counted
because the error is not wrapped.

``python3 -m waira.model --pulse FILE --samples-per-ui N`` or
``--eye-width-ui W --eye-height-mv H`` prints the figures as ``name = value``.

Jitter transfer peak
~~~~~~~~~~~~~~~~~~~~

``jtran_peaking_db`` is found in two scans. A coarse scan at 1 and 2.5 MHz
and from 5 to 80 MHz in steps of 5 MHz, with 400000 UI of measurement at each
frequency, gives the frequency of the largest gain. A fine scan in steps of
1.25 MHz from 5 MHz below that frequency to 5 MHz above it, with 1600000 UI
at each, gives the figure, which is the largest fine gain. The coarse gains
never count, because they scatter more. Where the fine maximum lies on an
edge of its scan, four more points are run beyond that edge, up to four
times, and a maximum still on an edge fails the bench, so a peak beyond the
scan is never read low.

The seven fixed frequencies used before (1, 3, 6, 10, 15, 20 and 30 MHz)
missed the peak, which lies near 24 MHz at tt, near 17 MHz at slow and
slow_cold and near 33 MHz at fast. A loop with Kp 0.374 GHz/V, Ki 29.7 MHz/V
and Icp 41 uA (the slow_cold gains before the port gains were settled longer)
peaks beyond 40 MHz. There the seven frequencies read 0.170 dB, and a scan
that stopped at 45 MHz read 0.279 to 0.297 dB on its upper edge over five
seeds. The present search puts its peak at 46.25 MHz, 0.293 dB with seed 1
and 0.285 dB with seed 2.

The scatter of one point was measured with the tt loop (Kp 0.2082 GHz/V,
Ki 14.18 MHz/V, Icp 52 uA, Rp 989.6 ohm, Cp 0.526 pF, Ci 30.06 pF) at 1.25 MHz
steps near the peak, as the standard deviation over seeds:

======================  ==============  =====================  ===============
UI of measurement       Seeds           Standard deviation     CPU-s a point
======================  ==============  =====================  ===============
400000                  1, 2            0.011 dB               1.0
800000                  1 to 4          0.005 dB               1.4 to 2.2
1600000                 1 to 4          0.003 dB               2.4 to 3.5
3200000                 1, 2            0.002 dB               6.7
======================  ==============  =====================  ===============

Near the peak at tt the gain of the 3200000 UI runs falls by about 0.009 dB
4.5 MHz away from it, so a maximum between two fine points (0.625 MHz away at
most) is read about 0.0002 dB low. The largest of nine fine gains lies above
the peak by up to about one standard deviation of a point, which errs on the
side of the limit.

The figure was repeated with five seeds at each corner's block figures from
the table under Figures at every corner (model, Icp as the mean of up and
dn):

=========  ========  ========  ======  ==========  ============  ========  ===============  ==========
Corner     Kp        Ki        Icp     Seven       Seeds 1 to 5  Standard  Range            Peak at
           GHz/V     MHz/V     uA      frequencies mean          deviation                  MHz
=========  ========  ========  ======  ==========  ============  ========  ===============  ==========
tt         0.2081    14.18     52.1    0.0652 dB   0.0782 dB     0.0029    0.0747, 0.0819   22.5 to 25
slow       0.1795    12.44     43.6    0.0520 dB   0.0622 dB     0.0022    0.0598, 0.0657   16.25, 17.5
slow_cold  0.1941    19.77     41.0    0.0628 dB   0.0722 dB     0.0024    0.0688, 0.0746   16.25, 17.5
fast       0.2441    17.62     63.1    0.0935 dB   0.1102 dB     0.0022    0.1078, 0.1126   30 to 33.75
=========  ========  ========  ======  ==========  ============  ========  ===============  ==========

The seed-to-seed standard deviation of the figure is 0.003 dB or less, under
a tenth of the 0.1 dB limit at every corner. With 800000 UI in the fine scan
it was 0.0023, 0.0049 and 0.0037 dB at tt, slow and slow_cold, and seeds 1 to
5 spread over 0.0125 dB at slow, so the fine runs are 1600000 UI long. The
fast figures exceed the limit at every seed, by 0.008 to 0.013 dB. No design
change was tried for it.

The search costs 35 to 44 CPU-s a corner on a machine with a load of about 9
on 8 cores, against about 5 CPU-s for the seven frequencies, so it adds 30
to 40 CPU-s a corner to the model bench.

Results at the default parameters
---------------------------------

Run with ``build/run/model/figures.py`` (default dict, PRBS31, seed 1, eye of
the slow-corner budget, 0.55 UI and 120 mV, with 10 mV offset for the
tolerance).

=================================  ============  ========  ==========
Figure                             Value         Budget    CPU
=================================  ============  ========  ==========
jtran_peaking_db                   0.061 dB      0.1 dB    48 s
jitter transfer -3 dB, 0.1 UIpp    about 50 MHz
dither_uipp                        0.026         0.025     0.1 s
dither_uipp, no random jitter      0.019         0.025     0.1 s
jtol_10mhz_uipp                    0.50          0.35      0.6 s
=================================  ============  ========  ==========

The dither with random jitter exceeds its budget by 4%. Its peak-to-peak
value is a statistic of the window (seeds 2 and 3 give 0.023 and 0.025),
while the noiseless limit cycle is 0.019 UIpp. The tolerance figure already
counts the measured clock wander, so the overrun does not hide in it.

================================  ==========  ========  ==========
Change from default               Peaking     Dither    Tolerance
================================  ==========  ========  ==========
none                              0.061 dB    0.026     0.50
PRBS7                             0.070 dB    0.024     0.52
latency 8 UI                      0.092 dB    0.031     0.50
latency 10 UI                     0.128 dB    0.033     0.50
Icp 40 uA                         0.039 dB    0.025     0.44
Kp 0.25 GHz/V                     0.107 dB    0.029     0.59
================================  ==========  ========  ==========

The peaking figures are from the search under Jitter transfer peak (seed 1),
and the other figures from the seven-frequency runs before it. Peaking rises
with the loop latency and with Kp·Icp·Rp, so a VCO with a vp gain 25% above
its target exceeds the limit.

Model bench
-----------

``python3 -m waira.bench model`` (``waira.blocks.model_bench``) measures the
blocks in ngspice and feeds the model. Every band end of the VCO is a short
run from its own operating point (see the note on step limits), the port
gains and the proportional hold are one run at the band and vf that hold
8 GHz (see Port gains and hold below), and the pulse is one run of the front
end with a single one. The pump's currents come from an operating point of
the pump leaf with vi held at vctl, and Rp, Cp and Ci from an AC run of the
same leaf (see Loop filter below). If, Cf and the preset come from the
fd_pump leaf, and the ring's drift over temperature from two runs of the band that holds
8 GHz (see Acquisition below). The bench then runs the RTL sequencer in
Icarus around the acquisition model at the corner's own curves.

The bench fails, with the band ends in its message, where no unbroken run of
bands holds 8 GHz, so ``vco_low_ghz`` and ``vco_high_ghz`` are never printed
from a failed coverage.

Printed figures beyond the rows:

======================================  ====================================================
Figure                                  Meaning
======================================  ====================================================
``bandN_low_ghz``, ``bandN_high_ghz``   ring at code N with vf at vctl - 0.2 V and + 0.2 V
``kp_ghz_per_v``, ``ki_mhz_per_v``      port gains at the band and vf that hold 8 GHz
``hold_step_mv``                        0.5·Icp·Rp, the mean offset of vp with PRBS
``hold_up_mhz``, ``hold_down_mhz``      ring move for vp at vctl + and - that offset
``icp_up_ua``, ``icp_dn_ua``            pump current into vi at vctl, up and dn asserted
``rp_ohm``, ``cp_pf``, ``ci_pf``        loop filter of the pump leaf at 100 MHz
``if_up_ua``, ``if_dn_ua``, ``cf_pf``   fd_pump current into vf at vctl, up and dn asserted, and Cf
``drift_band``                          band whose drift over temperature is read
``drift_cold_ghz``, ``drift_hot_ghz``   that band with vf, vp and vi at vctl, at -40 and 125 C
``drift_ppm_per_k``                     log of hot over cold, over 165 K
``preset_level_mv``                     vf - vctl where fd_pump's preset alone holds vf
``preset_low_ua``, ``preset_high_ua``   preset current into vf held at vctl - 0.2 V and + 0.2 V
``preset_wired``                        1 where the lane carries the logic's vf_preset to fd_pump
``acquisition_from_bottom_us``          lock time from code 0 with vf at the bottom of its travel
``acquisition_from_top_us``             lock time from code 7 with vf at the top of its travel
``acquisition_EDGE_locked``             1 where that edge locked, else 0
``start_band``, ``start_vf_v``,         band code, vf and vi at the end of the slower run
``start_vi_v``
======================================  ====================================================

Port gains and hold
~~~~~~~~~~~~~~~~~~~

``waira.blocks.port_gains`` runs the ring deck once at the band and vf that
hold 8 GHz, with vf fixed and vp and vi stepped in turn. vp runs from
vctl - 0.2 V through vctl - h, vctl and vctl + h to vctl + 0.2 V and back
down, and vi then runs from vctl - 0.2 V to vctl + 0.2 V and back, with h =
0.5·Icp·Rp from the pump and loop filter runs of the same bench. Each level
is read in two windows (the middle level in one window of twice the
length), so the windows of every level centre on the same instant of their
group and a linear drift of the ring cancels. vp's windows are 1 ns and vi's
2 ns, because vi moves the ring by only about 6 MHz. Each window follows
0.5 ns of settling after its step, the first vi window 1.5 ns, because it
follows vp's widest step back to vctl, and the first window starts 6 ns
after the start of the run. Kp and Ki are the mean frequency at + 0.2 V less the mean at
- 0.2 V, over 0.4 V. The run is 30.5 ns long, against 8.5 ns for the two
one-sided steps of each port before, and costs 260 to 320 CPU-s at tt and
fast (table below) against 69 to 126 CPU-s a corner before.

``hold_up_mhz`` is the frequency at vctl + h less that at vctl, and
``hold_down_mhz`` the frequency at vctl less that at vctl - h, so both are
positive when the ring follows vp. With PRBS the pump is silent on a UI
without a transition, so these are the largest offsets that the proportional
path can hold on its own. They differ because the vp varactors work on the
tail of their C-V curve (note on the VCO), where the gain falls away below
vctl. The bench fails where a window gives fewer than four edges, where a
level has no window or where the pump gives no Icp or Rp.

The ring drifts after its start, because its self-heating settles from the
operating point with a time constant of about 7 ns (tt, from the centre
windows of a scratch run with 1.5 ns windows: 4.8 MHz over the first 12 ns
and 0.9 MHz over the next 12 ns). A drift that slows down is not fully
cancelled by the mirrored order, so each setting was checked with the order
reversed (+, -, -, +). The scratch runs take the band, vf, vctl and h of the
model bench run at the corner (table in the pump note), and the bench's own
run is the forward order of the first setting. Each row is one ring run
(``waira.blocks.port_gains``, schematic, gear at 2 ps):

=====================  =========  =======  ========  ========  ======
Setting                Corner     Order    Kp GHz/V  Ki MHz/V  CPU-s
=====================  =========  =======  ========  ========  ======
start 3 ns, vi 1 ns    tt         -++-     0.20974   14.227    185
start 3 ns, vi 1 ns    tt         +--+     0.20508   14.107    182
start 3 ns, vi 1 ns    fast       -++-     0.23659   14.625    276
start 3 ns, vi 1 ns    fast       +--+     0.23171   13.616    254
start 3 ns, vi 2 ns    fast       -++-     0.23922   13.952    255
start 3 ns, vi 2 ns    fast       +--+     0.23171   13.926    244
start 6 ns, vi 2 ns    tt         -++-     0.20868   14.255    319
start 6 ns, vi 2 ns    tt         +--+     0.20597   14.041    263
start 6 ns, vi 2 ns    fast       -++-     0.23721   14.348    295
start 6 ns, vi 2 ns    fast       +--+     0.23305   13.743    303
=====================  =========  =======  ========  ========  ======

Reversed against forward, the first setting moved Kp by -2.2% and Ki by
-0.8% at tt, and Kp by -2.1% and Ki by -6.9% at fast. Longer vi windows
brought Ki at fast to -0.2% but left Kp at -3.1%, and the longer start
brought Kp to -1.8% at fast and -1.3% at tt, with Ki at -4.2% at fast and
-1.5% at tt. The committed setting is the last one. The gains of the same
deck differ from run to run by about 1% in Kp (the forward runs at fast of
the first two settings have the same vp windows and read 0.2366 and 0.2392
GHz/V, because the operating-point way and the later breakpoints differ), and
Ki at fast reads 13.6 to 14.6 MHz/V over the six runs. Ki moves the ring by
about 5.6 MHz over its 0.4 V, and a 2 ns window reads the ring to about
0.2 MHz, so the 3% agreement of Ki at fast is not met reliably. Longer vi
windows or a tighter reltol in the gains run are the next steps, and were
not run. Ki also enters the acquisition figure, which moved from 19.39
to 20.52 us for 1% of Ki at slow_cold (see Acquisition).

Loop filter
~~~~~~~~~~~

The model takes Rp, Cp and Ci at the corner, because the proportional step
is Kp·Icp·Rp and rppd moves by about 10% and cap_cmim by 10% across the
corners. ``waira.blocks.loop_filter`` runs the pump leaf with up asserted,
its bias from the bias leaf, and vctl, vp and vi held by sources at the
measured vctl. An AC run at 100 MHz puts 1 V on vp and then on vi. Rp is the
inverse of the real part of vp's admittance, Cp its imaginary part over
2·pi·f, and Ci the same of vi. The figures hold the drain and collector loads
of the pump on each node (Cp reads about 5% above the drawn 0.5 pF) and the
output conductance of its sources in parallel with Rp.

Loop filter from ``python3 -m waira.bench model`` and the same deck at 10 MHz
and 1 GHz (schematic, with the earlier pump's Rp of 1 kohm and Cp of
0.5 pF):

=========  ==========  ========  ========  ============================
Corner     Rp (ohm)    Cp (pF)   Ci (pF)   Rp at 10 MHz, 1 GHz (ohm)
=========  ==========  ========  ========  ============================
tt         989.6       0.526     30.06     992.4, 988.4
slow       1103.9      0.577     33.07     1106.6, 1102.3
slow_cold  1077.0      0.577     33.05     1080.3, 1075.3
fast       887.8       0.476     27.05     890.4, 886.7
=========  ==========  ========  ========  ============================

Rp lies within 0.5% of the rppd values in the VCO note (994, 1108, 1082 and
892 ohm), and the three frequencies agree within 0.4%.

The jitter transfer peaking of the bench's own Kp, Ki and Icp, with the
loop filter held at its drawn values (Rp 1 kohm, Cp 0.5 pF, Ci 30 pF), with
Rp alone at the corner, and with all three at the corner (model, schematic
block figures from ``python3 -m waira.bench model --corner CORNER``):

=========  ========  ========  ========  =========  =========  ==========
Corner     Kp        Ki        Icp       drawn      Rp at      all at
           GHz/V     MHz/V     uA        filter     corner     corner
=========  ========  ========  ========  =========  =========  ==========
slow_cold  0.1941    19.77     40.98     0.0649 dB  0.0582 dB  0.0628 dB
fast       0.2441    17.62     63.11     0.1349 dB  0.1005 dB  0.0935 dB
=========  ========  ========  ========  =========  =========  ==========

The VCO note estimated 0.064 dB at slow_cold and 0.107 dB at fast with the
filter held. slow_cold agrees. At fast the bench reads Kp 12% above the ring
run of that note (0.218 GHz/V), so the held filter gives 0.135 dB, and the
corner's filter brings the figure to 0.094 dB. A larger Rp lowers the peaking
here, because it moves the zero at 1/(2·pi·N·Rp·Ci) down. At fast the
figure lies 0.006 dB under the limit, which is less than the seed-to-seed
spread of a transfer point (about 0.01 dB), so the row is met there without
margin.

Acquisition
~~~~~~~~~~~

``waira.blocks.acquisition`` writes a curve file of the run (band ends,
gains, pump currents, loop filter, eye and the measured vctl) and runs
``waira.model_acquisition`` in a subprocess. That module builds the RTL for
Icarus and runs two cocotb cases with the logic bench's own testbench
(``Bench`` and ``acquire``, seed 7, PRBS31): one from code 0 with vf at the
bottom of its travel and one from code 7 with vf at the top, each bounded by
6400 clk_logic cycles and followed by 384 cycles in lock. ``acquisition_us``
is the slower of the two lock times. An edge counts only where its case
passed: lock within the time limit, kept through the hold cycles, and the
checker in sync with no errors. A case that declared lock and failed any of
the rest keeps its lock time in ``results.jsonl``, but the bench prints
neither its time nor ``acquisition_us``, so the row has no figure and fails.

The curve file takes If, Cf and the drift from runs of the bench's own:

=========================  ===============================================================
Figure                     Run
=========================  ===============================================================
If, Cf                     fd_pump leaf enabled, vf and vctl held at the measured vctl:
                           operating points with up and then dn asserted, and an AC run
                           at 100 MHz with 1 V on vf. If is the mean of up and dn.
preset                     fd_pump leaf disabled and idle with vf_preset at vdd: operating
                           points with vf held at vctl - 0.2 V and + 0.2 V, then vf released
                           from the top through a switch and read 4 us later, where it must
                           have moved less than 0.1 mV in the last 500 ns. The lane netlist
                           says whether fd_pump's vf_preset pin reaches a port of the lane
                           other than a supply, and a preset that does not never acts.
drift per kelvin           ring deck of the band holding 8 GHz (the search band), with
                           vf, vp and vi tied to the bias leaf's vctl, run at -40 and
                           at 125 C with the corner's process and supply. The figure is
                           given to every band.
=========================  ===============================================================

Every other figure of the acquisition model comes from the block figures of
the same run, and vctl is its bias operating point, except the following,
which stay typed:

=========================  ===============================================================
Typed figure               Source
=========================  ===============================================================
vi span +-0.4 V            WAIRA architecture, Loop budget
trim 0.25 MHz, Kf 2.3      WAIRA architecture, Acquisition and Loop budget
latency 6 UI               WAIRA architecture, Loop budget
=========================  ===============================================================

The new runs at each corner, at the search band of the committed curve files
(``waira.blocks.frequency_pump`` and ``ring_drift`` alone, schematic, PTAT
band_dac):

=========  =====  ========  ========  =======  ===========  ===========  =========  ======
Corner     Band   If up     If dn     Cf       -40 C        125 C        Drift      CPU-s
                  uA        uA        pF       GHz          GHz          ppm/K
=========  =====  ========  ========  =======  ===========  ===========  =========  ======
tt         2      19.02     21.08     10.23    8.02697      7.97697      -37.87     49
slow       5      15.61     17.13     11.25    8.10447      8.08733      -12.83     57
slow_cold  5      13.35     14.42     11.24    8.10447      8.08733      -12.83     54
fast       0      23.76     26.64     9.22     8.16952      8.12059      -36.41     49
=========  =====  ========  ========  =======  ===========  ===========  =========  ======

The tt row is from the whole bench. slow and slow_cold differ only in
temperature, so their drift runs are the same decks and agree exactly. If
lies 33% under its typed 20 uA at slow_cold and 26% over it at fast, so the
frequency loop's slew Kf·If/Cf moves with the corner by more than the typed
values allowed for. The acquisition was not rerun at slow, slow_cold or fast
with these figures.

A ``.temp`` card in the deck sets each drift run's temperature over the
header's, and the bench fails unless every analysis in the log states that
temperature. The hot run tries the 50 ps pseudo-transient right after Newton,
because the 1 ns one sends npn13G2 self-heating to NaN at 125 C. vf, vp and vi
follow vctl in the lane (Cf, Rp and Ci hold them to it), so the ports are tied
to it rather than held at a fixed voltage. The drift only sets the search
level, and the model of the bench never ramps the temperature.

Each edge is one seeded trajectory, so the lock time moves by more than
small changes of its inputs would suggest: a change of Ki by 1% at
slow_cold moved it from 19.39 to 20.52 us (note on step limits). The Icarus
run costs about 18 CPU-s a corner.

CPU-s by step at tt, before and after, each from one whole bench run with
two ngspice runs at a time on a loaded machine (ngspice's own time plus
Python's):

================================  ==========  ==========
Step                              before      after
================================  ==========  ==========
ring operating point              5           none
band ends (8 runs, then 16)       516         205
front-end pulse (2 runs, then 1)  61          13
port gains                        174         79
pump, input capacitance, bias     1           1
Python (loop, eye, channel)       14          13
whole bench                       771         311
================================  ==========  ==========

The band ends include one failed Newton operating point (16 CPU-s) before the
pure way took over, and the pulse before included four failed ones (30
CPU-s). At slow a failed pure operating point costs 123 CPU-s, and the gmin
stepping that finds it instead takes about 1800 iterations, so a band end
there costs about 20 CPU-s against 11 at tt.

The Python part was kept. The transfer with 50,000 UI of settling instead of
100,000 moved the peaking by 0.0002 dB and saved 0.9 s, and 200,000 UI of
measurement instead of 400,000 moved it by 0.0019 dB and saved 3 s (Kp
0.3701 GHz/V, Ki 23 MHz/V, Icp 52 uA). Both together moved it by 0.0043 dB,
more than the tenth of the margin at slow_cold.

The whole bench at each corner (``python3 -m waira.bench model --corner
CORNER``, schematic blocks, one ngspice run at a time, two corners at once on
a loaded machine). The figures in parentheses are those of the clean-clone
CI run before, to the digits it was recorded with.

====================  =====================  ==================  =====================  ================
Figure                tt                     slow                slow_cold              fast
====================  =====================  ==================  =====================  ================
vco_low_ghz           5.92161 (5.94855)      4.76684 (4.78)      4.90214 (4.93088)      6.97676 (7.08)
vco_high_ghz          12.3722 (12.2657)      8.77239 (8.74)      10.7686 (10.6999)      16.4208 (16.14)
input_cap_ff          213.431 (213.431)      211.508 (212)       207.321 (207)          216.969 (217)
model_eye_height_mv   484.523 (484.342)      405.397 (405)       475.231 (475.253)      525.723 (525)
model_eye_width_ui    0.989964 (0.98978)     0.989123            0.999114               0.983385
data_delay_ps         202.375 (202.375)      206.715             204.891                198.162
kp_ghz_per_v          0.208227 (0.203618)    0.18233             0.373866 (0.3701)      0.18825
ki_mhz_per_v          14.1845 (12.8303)      12.6614             29.7267                13.6271
jtran_peaking_db      0.0640067 (0.054415)   0.0474332 (0.050)   0.13971 (0.130402)     0.0853169 (0.044)
jtol_10mhz_uipp       0.861328 (0.867188)    0.820312 (0.83)     0.974121 (0.97)        0.887695 (0.88)
dither_uipp           0.0284437 (0.0278324)  0.0248079           0.0332041              0.0288416
band ends, CPU-s      205                    332                 315                    464
port gains, CPU-s     79                     95                  126                    105
pulse, CPU-s          13                     18                  14                     16
whole bench, CPU-s    311 (675)              457 (908)           470 (642)              599 (717)
====================  =====================  ==================  =====================  ================

The band code that holds 8 GHz, and the lane's start band for 7.997 GHz, is
2 at tt, 6 at slow, 3 at slow_cold and 0 at fast. At fast the low and high
ends of code 2 found no operating point with Newton or with the pure way over
100 and 300 ns, so each cost about 100 CPU-s with the pure way over 1 us.

The eye height, the input capacitance and the tolerance agree with the runs
before within a tenth of their margins at every corner, and so do the eye
width and the data delay at tt, the only corner where they were recorded.
The covered range moved by up to 103 MHz at its low end and 280 MHz at its
high end. Both ends now agree with the finer runs in the note on step
limits. With gear at 2 ps the low end at fast lay 107 MHz above the
trapezoidal run at 1 ps, more than the 62 MHz that a tenth of its margin
allows.

The peaking moved by more than a tenth of its margin at tt, slow_cold and
fast, because the gains run before was biased (see the note on step limits).
Each corner's gains were run again with 2 ns of settling and 2.5 ns windows
from their own operating point at the bench's band and vf, and at fast also
as the bench ran them before (bands 0 and 1 from the operating point of
code 4, then the stepped run):

=========  ==================  ========  ========  =========  ======
Corner     Gains run           Kp GHz/V  Ki MHz/V  jtran dB   CPU-s
=========  ==================  ========  ========  =========  ======
tt         long                0.208317  13.9201   0.062759   151
tt         bench               0.208227  14.1845   0.064007   79
slow_cold  long                0.373372  29.2369   0.136898   272
slow_cold  bench               0.373866  29.7267   0.13971    126
fast       before              0.165498  6.92504   0.0439793  214
fast       long                0.188997  12.3109   0.0834909  211
fast       bench               0.18825   13.6271   0.0853169  105
=========  ==================  ========  ========  =========  ======

The run as before reproduces the peaking recorded at fast (0.044 dB). Its
first step at code 0 started from the operating point of code 4, about
5 GHz away at fast, so Kp read 12% and Ki 44% low. The bench's setting lies
0.0013 dB from the long run at tt, 0.0028 at slow_cold and 0.0018 at fast,
against tenths of the margin of 0.0037, 0.0037 and 0.0017 dB, so at fast it
is just outside. Near slow_cold's gains the peaking moves by about 0.008 dB
for 1% of Kp: with Kp 0.3701 GHz/V and the other figures of the bench run it
reads 0.131634 dB.

Figures at every corner
~~~~~~~~~~~~~~~~~~~~~~~

The whole bench with the loop filter and the acquisition
(``python3 -m waira.bench model --corner CORNER`` with ``WAIRA_JOBS=1``,
schematic blocks, one ngspice run at a time on a machine with a load of about
7 on 8 cores):

=============================  ========  ========  =========  ========
Figure                         tt        slow      slow_cold  fast
=============================  ========  ========  =========  ========
vco_low_ghz                    5.92165   4.76768   4.9439     6.95644
vco_high_ghz                   12.3723   8.77483   10.8693    16.3846
input_cap_ff                   213.431   211.508   207.321    216.969
model_eye_height_mv            484.523   405.397   475.233    525.722
kp_ghz_per_v                   0.208116  0.179502  0.194135   0.244124
ki_mhz_per_v                   14.1845   12.4426   19.7715    17.6208
icp_up_ua                      52.5764   43.9036   41.3992    63.7942
icp_dn_ua                      51.6806   43.3162   40.5567    62.4302
rp_ohm                         989.63    1103.89   1077.04    887.801
cp_pf                          0.526366  0.576964  0.576651   0.476226
ci_pf                          30.0591   33.0709   33.0509    27.0536
jtran_peaking_db               0.0652    0.0520    0.0628     0.0935
jtol_10mhz_uipp                0.854     0.841     0.845      0.916
dither_uipp                    0.0280    0.0271    0.0258     0.0303
acquisition_from_bottom_us     18.14     19.94     19.39      16.88
acquisition_from_top_us        17.99     21.00     19.30      16.84
acquisition_us                 18.14     21.00     19.39      16.88
start_band                     2         6         3          0
start_vf_v                     1.53693   1.47539   1.52889    1.76281
start_vi_v                     1.59521   1.54179   1.50962    1.69693
band ends, CPU-s               179       330       277        216
port gains, CPU-s              69        100       90         79
pulse, CPU-s                   15        22        11         12
Python and Icarus, CPU-s       45        41        35         27
whole bench, CPU-s             311       496       417        337
=============================  ========  ========  =========  ========

These runs had the earlier pump (Rp 1 kohm, Cp 0.5 pF) and the earlier gains
run. The figures of the present pump are in the pump's note (Proportional
hold). Every row of the model bench was met at the four corners, with the peaking
read at the seven fixed frequencies. The peak search of Jitter transfer peak
reads these block figures above the limit at fast (see there). The whole
bench costs more than its allotment of 240 CPU-s at every corner. The same
decks cost up to 47% more CPU-s on a loaded machine (band ends at slow_cold:
189 CPU-s in one run and 277 in another with identical figures), so the
figures above are upper bounds. No cut of the band ends or gains was found
that leaves the peaking at fast within a tenth of its margin (note on step
limits).

The bench at tt after the peak search and the acquisition's own drift, If
and Cf (``python3 -m waira.bench model --corner tt`` with ``WAIRA_JOBS=1``,
schematic, PTAT band_dac, one ngspice run at a time on a machine with a load
of about 8 on 8 cores):

==================================  ===
Design notes
------------

A noiseless loop started exactly on the data edge never moved, because the
error was exactly zero and its sign gave no current. An exact tie now
resolves as late, so the loop dithers as a real detector does. With that
rule the limit cycle of a first-order loop on 1010 data is (2L + 1) steps
peak to peak for a latency of L UI, which the tests check.

A triangle pulse sampled at 10.5 samples a UI gave an eye width of 0.96 UI
instead of 1.0, because linear interpolation cuts the corners that fall
between samples. The eye code is right for smooth pulses. The test puts the
corners on samples (32/3 samples a UI).

The transfer projection used ``np.dot`` on complex vectors, which ran on
several BLAS threads. An element-wise sum keeps the model on one core.

The peaking was the largest gain at seven fixed frequencies from 1 to 30 MHz.
The peak lies between them at tt and beyond 30 MHz for a loop with a higher
Kp, so the figure read low (see Jitter transfer peak). It is now searched on
a finer grid of longer runs.

A coverage run in which no band held 8 GHz printed 8.0 GHz for both ends of
the covered range. ``waira.blocks.vco_range`` now fails the bench with the
band ends in its message.

``acquisition_us`` was printed wherever both edges had a lock time, even
where a case had not passed (lock lost in the hold cycles, checker never in
sync, errors counted). Only passed cases now count.

The fd_pump operating point first carried the node hints of
``fd_pump_tran``, and at slow_cold ngspice then failed the third operating
point (neither up nor dn, ahead of the AC run) after gmin and source
stepping. Without the hints every corner converges, and at tt the figures
agree with the hinted run to eight digits, so the hints were removed.

The acquisition took the ring's drift per kelvin from the committed curve
files, which hold an earlier design's runs, and If and Cf as typed values.
All three are now measured in the bench's own run at its corner. At tt the
search band (code 2) drifts by -37.9 ppm/K with the PTAT band_dac (8.0270 GHz
at -40 C and 7.9770 GHz at 125 C), where the committed file gives
-131.8 ppm/K for that code, and the search level moves from 0.069 V to
0.020 V above the bottom of the travel (model bench at tt, schematic).
