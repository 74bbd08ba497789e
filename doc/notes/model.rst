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
``jtran_peaking_db``     dB     largest jitter transfer at 0.1 UIpp over 1, 3, 6, 10, 15, 20, 30 MHz
``jtol_10mhz_uipp``      UIpp   largest 10 MHz sinusoidal jitter with a positive timing margin
``dither_uipp``          UIpp   clock phase peak to peak over 32768 UI in lock, after 30000 UI
=======================  =====  ===================================================================

The transfer at each frequency is a separate run of 100000 UI to settle and
at least 400000 UI of whole jitter periods, in which both phases are
projected on the jitter tone. The seed-to-seed spread of a point is about
0.01 dB.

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

Results at the default parameters
---------------------------------

Run with ``build/run/model/figures.py`` (default dict, PRBS31, seed 1, eye of
the slow-corner budget, 0.55 UI and 120 mV, with 10 mV offset for the
tolerance).

=================================  ============  ========  ==========
Figure                             Value         Budget    CPU
=================================  ============  ========  ==========
jtran_peaking_db                   0.051 dB      0.1 dB    4 s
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
none                              0.051 dB    0.026     0.50
PRBS7                             0.057 dB    0.024     0.52
latency 8 UI                      0.071 dB    0.031     0.50
latency 10 UI                     0.101 dB    0.033     0.50
Icp 40 uA                         0.043 dB    0.025     0.44
Kp 0.25 GHz/V                     0.095 dB    0.029     0.59
================================  ==========  ========  ==========

Peaking rises with the loop latency and with Kp·Icp·Rp, so a VCO with a
vp gain 25% above its target leaves almost no margin.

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
