Crossed corners
===============

The four locked corners move the transistors, the passives, the supplies and
the temperature together. Three more corners cross them, as the
specification's ranges allow (either supply 5% low or high, -40 to 125 C), and
each block's shortest bench was run once at each of them, outside CI. They are
defined in ``benches/crossed_corners.toml``, and ``python3 -m waira.sim DECK
--corner NAME`` takes them by name as it takes the locked corners. A crossed
corner may not reuse a locked corner's name.

Corners
-------

=============  ========  ========  ==========  ===============  ===========
Corner         MOS       npn       rppd, cmim  vdd, vcc         Temperature
=============  ========  ========  ==========  ===============  ===========
fast_hot_low   ff        bcs       bcs         1.14 V, 2.375 V  125 C
slow_rc_best   ss        wcs       bcs         1.14 V, 2.375 V  125 C
fast_rc_worst  ff        bcs       wcs         1.26 V, 2.625 V  -40 C
=============  ========  ========  ==========  ===============  ===========

The slow process at -40 C and low supply is the locked corner slow_cold
itself (ss, wcs passives and npn, 1.14 V and 2.375 V), so it has no crossed
corner. Its block figures are those in the block notes, and it was not rerun
here.

fast_hot_low takes the fast process and passives to 125 C on the low
supplies, where the fast devices leak most and have the least headroom.
slow_rc_best and fast_rc_worst are the locked slow and fast corners with the
passives turned to the other extreme, each at the temperature of its locked
corner, which is the one that hurts that process most. The CML tails follow
vdd over the rppd sheet, so a passive corner moves the tail currents while
the swing stays near 300 mV, and the RC delays fall at slow_rc_best and rise at
fast_rc_worst. Where a bench picks its clock from vdd (``cmos_clkdiv_tran``,
``cmos_demux8_tran``), fast_rc_worst runs at 3.5 GHz like fast and the other
two at 2 GHz.

Runs
----

Every run is schematic, ``python3 -m waira.sim DECK --corner NAME --out
build/crossed/...`` with one ngspice at a time, at the step limit written in
the deck. No transient was written for these runs, so no step-limit
comparison was made here. CPU seconds are those ngspice reported, with other
runs on the machine.

The runs went in order of risk as far as cost allowed: bias start-up, VCO
coverage, the pump, cmos_clkdiv and div2, then the short benches of the other
blocks, then the long CML-to-CMOS and demultiplexer benches.

Two benches ran from scratch copies (in ``build/crossed/decks``, not kept):

- ``vco_sweep.sp`` with only the codes around 8 GHz and only the vf ends
  (vctl - 0.2 V and vctl + 0.2 V), since the covered range needs no more.
  Each point is one 3 ns transient at the deck's 0.25 ps limit. A run of the
  whole deck at fast_hot_low was stopped after its first point (6.851 GHz,
  as in the copy) because the 24 points would have cost about 20 CPU
  minutes a corner.
- ``div2_tran.sp`` with its slave nodes named by their ports. The committed
  deck stops at every corner, tt included, on ``.ic v(x1.sp)=...`` ("IC on
  non-existent node", then ".ic syntax error"), because the div2 leaf's slave
  collectors are now the ports ``ocp`` and ``ocn``. The copy sets and reads
  ``k4p``, ``k4n``, ``k2p`` and ``k2n`` in place of ``x1.sp``, ``x1.sn``,
  ``x2.sp`` and ``x2.sn``, and nothing else differs.

Results
-------

Figures are those the bench prints, in its own units. The reference for each
block is its own note's table at the locked corners and the specification's
rows. A device-rule figure is judged as the device rules of the architecture
are written: Vce at most 1.6 V and every sg13_lv terminal difference at most
1.32 V everywhere, and Vbc under 0.3 V at slow_cold (the fast corner's own
Vbc of up to 0.333 V is accepted in the block notes).

=============  =================  =============  ===========================================================  =======
Block          Bench              Corner         Figures                                                      Result
=============  =================  =============  ===========================================================  =======
bias           bias_startup       fast_hot_low   vctl up in 30.8 ns, 1.6027 V with 0.05 mV of overshoot,      pass
                                                 nbias 0.525 V with none, unit 106.7 uA
bias           bias_startup       slow_rc_best   vctl up in 41.3 ns, 1.4974 V with 0.04 mV of overshoot,      pass
                                                 nbias 0.622 V with none, unit 99.2 uA
bias           bias_startup       fast_rc_worst  vctl up in 29.1 ns, 1.7304 V with 3.8 mV of overshoot,       pass
                                                 nbias 0.513 V with none, unit 101.3 uA
bias           bias_ref           fast_hot_low   unit 106.7 uA, swing 293.5 mV, pass device 0.77 V,           pass
                                                 rout 15.1 ohm, zpeak 15.3 ohm, 150 uA step 2.10 mV
bias           bias_ref           slow_rc_best   unit 99.2 uA, swing 274.2 mV, pass device 0.88 V,            pass
                                                 rout 17.8 ohm, zpeak 17.8 ohm, 150 uA step 2.46 mV
bias           bias_ref           fast_rc_worst  unit 101.3 uA, swing 327.3 mV, pass device 0.89 V,           pass
                                                 rout 7.0 ohm, zpeak 9.8 ohm, 150 uA step 0.95 mV
vco            vco_sweep,         fast_hot_low   code 0 6.851 to 7.705 GHz, code 1 7.687 to 8.515 GHz,        pass
               codes 0 and 1                     covered 6.85 to 8.51 GHz (233 CPU-s)
vco            vco_sweep,         slow_rc_best   code 2 6.496 to 7.114, 3 7.055 to 7.659, 4 7.595 to 8.185,   pass
               codes 2 to 5                      5 8.123 to 8.698 GHz, covered 6.50 to 8.70 GHz (512 CPU-s)
vco            vco_sweep,         fast_rc_worst  code 1 7.218 to 8.668, 2 8.336 to 9.735, 3 9.412 to           pass
               codes 1 to 3                      10.772 GHz, covered 7.22 to 10.77 GHz (399 CPU-s)
vco            vco_rules          fast_hot_low   Vce 1.312 V, Vbc 0.279 V, MOS 1.259 V, 12.39 to 13.22 mA     pass
vco            vco_rules          slow_rc_best   Vce 1.201 V, Vbc 0.274 V, MOS 1.140 V, 11.36 to 12.09 mA     pass
vco            vco_rules          fast_rc_worst  Vce 1.387 V, Vbc 0.214 V, MOS 1.289 V, 12.56 to 13.34 mA     pass
band_dac       band_dac_codes     fast_hot_low   LSB 51.8 uA, code 7 368.2 uA, DNL 0.011 LSB, Vce 1.261 V,    pass
                                                 MOS 1.14 V
band_dac       band_dac_codes     slow_rc_best   LSB 47.2 uA, code 7 334.0 uA, DNL 0.004 LSB, Vce 1.177 V,    pass
                                                 MOS 1.14 V
band_dac       band_dac_codes     fast_rc_worst  LSB 49.3 uA, code 7 351.2 uA, DNL 0.013 LSB, Vce 1.547 V,    pass
                                                 MOS 1.26 V
pump           pump_tran          fast_hot_low   up 59.2 uA, dn 58.3 uA, mismatch 2.37%, vp step 53.5 mV,     fail
                                                 disabled leakage 12.8 nA
pump           pump_tran          slow_rc_best   up 56.9 uA, dn 56.4 uA, mismatch 1.66%, vp step 51.7 mV,     fail
                                                 disabled leakage 3.7 nA
pump           pump_tran          fast_rc_worst  up 50.9 uA, dn 49.2 uA, mismatch 4.15%, vp step 54.1 mV,     pass
                                                 disabled leakage 0.13 nA
pump           pump_op            fast_hot_low   Vce 1.196 V, Vbc 0, MOS 1.14 V, 1.12 mA                      pass
pump           pump_op            slow_rc_best   Vce 1.157 V, Vbc 0, MOS 1.14 V, 1.10 mA                      pass
pump           pump_op            fast_rc_worst  Vce 1.289 V, Vbc 0.055 V, MOS 1.26 V, 1.00 mA                pass
div2           div2_tran, ports   fast_hot_low   8 to 4 to 2 GHz, 11 to 5.5 GHz, 362 mVpp at 4 GHz, 16.1 ps,  pass
                                                 3.47 mA, Vce 1.061 V, Vbc 0.297 V (0.342 peak), MOS 0.85 V
div2           div2_tran, ports   slow_rc_best   8 to 4 to 2 GHz, 11 to 5.5 GHz, 336 mVpp at 4 GHz, 21.1 ps,  pass
                                                 3.36 mA, Vce 1.094 V, Vbc 0.284 V (0.317 peak), MOS 0.83 V
div2           div2_tran, ports   fast_rc_worst  8 to 4 to 2 GHz, 11 to 5.5 GHz, 381 mVpp at 4 GHz, 14.8 ps,  pass
                                                 3.02 mA, Vce 1.192 V, Vbc 0.305 V (0.368 peak), MOS 0.93 V
div2           div2_tran          tt             deck stops on ``.ic v(x1.sp)``, no figure (committed deck)   fail
demux12        demux12_tran       slow_rc_best   error-free from 7.5 to 119.5 ps at the pins (phases 10 to    pass
                                                 122 ps), 2.81 mA, Vce 1.094 V, Vbc 0.285 V (0.345 peak),
                                                 MOS 0.78 V (148 CPU-s)
demux12        demux12_tran       fast_hot_low   error-free from 7.5 to 119.5 ps at the pins (phases 10 to    pass
                                                 122 ps), 2.96 mA, Vce 1.060 V, Vbc 0.297 V (0.366 peak),
                                                 MOS 0.84 V (145 CPU-s)
demux12        demux12_tran       fast_rc_worst  error-free from 7.1 to 119.1 ps at the pins (phases 10 to    pass
                                                 122 ps), 2.57 mA, Vce 1.192 V, Vbc 0.305 V (0.382 peak),
                                                 MOS 0.82 V (165 CPU-s)
cml2cmos       cml2cmos_tran      slow_rc_best   no operating point, no figure (stopped at 598 CPU-s)         fail
cml2cmos       cml2cmos_tran      fast_hot_low   0 errors in 64 bits, setup 287 ps, hold 157 ps, c2g duty     fail
                                                 52.9%, ck high 265 ps, data delay 149 ps, 0.34 mA vcc,
                                                 0.45 mA vdd, Vce 0.995 V, MOS 1.140 V (1.162 peak), no
                                                 operating point with vdd off or bias off (995 CPU-s)
cml2cmos       cml2cmos_tran      fast_rc_worst  0 errors in 64 bits, setup 265 ps, hold 172 ps, c2g duty     pass
                                                 54.5%, ck high 272 ps, data delay 149 ps, 0.30 mA vcc,
                                                 0.38 mA vdd, Vce 1.160 V, MOS 1.260 V (1.294 peak),
                                                 1.147 V with vdd off, 1.260 V with bias off (710 CPU-s)
cmos_clkdiv    cmos_clkdiv_tran   fast_hot_low   2 GHz, ratios 8.000 and 16, no bad or misaligned edge,       pass
                                                 stray start settles, skew -15.5 ps, delay 225 ps, 185 uA
cmos_clkdiv    cmos_clkdiv_tran   slow_rc_best   2 GHz, ratios 7.999 and 16, no bad or misaligned edge,       pass
                                                 stray start settles, skew -18.1 ps, delay 333 ps, 171 uA
cmos_clkdiv    cmos_clkdiv_tran   fast_rc_worst  3.5 GHz, ratios 8.000 and 16, no bad or misaligned edge,     pass
                                                 stray start settles, skew -11.9 ps, delay 180 ps, 351 uA
cmos_demux8    cmos_demux8_tran   slow_rc_best   2 GHz, 0 errors in 80 bits, setup 0.46 UI, hold 0.46 UI,     pass
                                                 228 uA, cmos_clkdiv 169 uA (124 CPU-s)
cmos_demux8    cmos_demux8_tran   fast_hot_low   2 GHz, 0 errors in 80 bits, setup 0.32 UI, hold 0.62 UI,     pass
                                                 260 uA, cmos_clkdiv 185 uA (154 CPU-s)
cmos_demux8    cmos_demux8_tran   fast_rc_worst  3.5 GHz, 0 errors in 144 bits, setup 0.40 UI, hold 0.51 UI,  pass
                                                 468 uA, cmos_clkdiv 347 uA (195 CPU-s)
sampler        sampler_tran       fast_hot_low   0 errors in 32 bits, 499 mVppd, clock to q 7.8 ps            pass
sampler        sampler_tran       slow_rc_best   0 errors in 32 bits, 482 mVppd, clock to q 10.0 ps           pass
sampler        sampler_tran       fast_rc_worst  0 errors in 32 bits, 520 mVppd, clock to q 7.2 ps            pass
sampler        sampler_op         fast_hot_low   Vce 1.150 V, Vbc 0.256 V, MOS 0.74 V, 4.38 mA                pass
sampler        sampler_op         slow_rc_best   Vce 1.150 V, Vbc 0.246 V, MOS 0.71 V, 4.22 mA                pass
sampler        sampler_op         fast_rc_worst  Vce 1.150 V, Vbc 0.270 V, MOS 0.86 V, 3.89 mA                pass
clk_buf        clk_buf_drive      fast_hot_low   565 mVppd, 0.92 V under vcc, 6.7 ps, rise 14.8 ps, 6.43 mA,  pass
                                                 Vce 1.069 V, Vbc 0.282 V, MOS 1.191 V
clk_buf        clk_buf_drive      slow_rc_best   511 mVppd, 0.94 V under vcc, 9.4 ps, rise 20.8 ps, 6.03 mA,  pass
                                                 Vce 1.080 V, Vbc 0.261 V, MOS 1.185 V
clk_buf        clk_buf_drive      fast_rc_worst  673 mVppd, 1.07 V under vcc, 5.5 ps, rise 11.3 ps, 6.29 mA,  pass
                                                 Vce 1.243 V, Vbc 0.329 V, MOS 1.250 V
ctle           ctle_ac            fast_hot_low   peaking 5.86 dB (gain 5.27 dB at 8 GHz), output pole         fail
                                                 18.5 GHz, 8.50 mA, tail drain 0.380 V, Vce 0.939 V
ctle           ctle_ac            slow_rc_best   peaking 5.17 dB (gain 3.74 dB at 8 GHz), output pole         fail
                                                 17.1 GHz, 7.57 mA, tail drain 0.301 V, Vce 0.974 V
ctle           ctle_ac            fast_rc_worst  peaking 8.50 dB (gain 9.26 dB at 8 GHz), output pole         fail
                                                 15.4 GHz, 8.25 mA, tail drain 0.461 V, Vce 1.054 V
ctle           ctle_tran          fast_hot_low   output 450 mVpp, eye 226 mV, static input 766 mVppd,         pass
                                                 static Vce 1.138 V, Vbc 0.164 V, MOS 0.525 V
ctle           ctle_tran          slow_rc_best   output 371 mVpp, eye 205 mV, static input 766 mVppd,         pass
                                                 static Vce 1.171 V, Vbc 0.102 V, MOS 0.622 V,
                                                 tail drain down to 0.299 V
ctle           ctle_tran          fast_rc_worst  output 636 mVpp, eye 290 mV, static input 835 mVppd,         pass
                                                 static Vce 1.323 V, Vbc 0.206 V, MOS 0.513 V
rx_input       rx_input_cap       fast_hot_low   222 fF bare, 262 fF with the CTLE, 91.6 ohm, vterm 2.080 V   pass
rx_input       rx_input_cap       slow_rc_best   222 fF bare, 269 fF with the CTLE, 91.6 ohm, vterm 2.080 V   pass
rx_input       rx_input_cap       fast_rc_worst  207 fF bare, 251 fF with the CTLE, 108.5 ohm, vterm 2.299 V  pass
alexander_pd   alexander_pd_op    fast_hot_low   Vce 1.150 V, Vbc 0.279 V, MOS 0.88 V, 8.12 mA                pass
alexander_pd   alexander_pd_op    slow_rc_best   Vce 1.150 V, Vbc 0.268 V, MOS 0.83 V, 7.85 mA                pass
alexander_pd   alexander_pd_op    fast_rc_worst  Vce 1.167 V, Vbc 0.288 V, MOS 0.88 V, 7.15 mA                pass
alexander_pd   alexander_pd_tran  fast_hot_low   up - dn 0.445 late, -0.332 early, 0 with no transitions,     pass
                                                 pump 26.4, -18.3 and 0.56 uA
alexander_pd   alexander_pd_tran  slow_rc_best   up - dn 0.443 late, -0.329 early, 0 with no transitions,     pass
                                                 pump 25.1, -17.7 and 0.36 uA
alexander_pd   alexander_pd_tran  fast_rc_worst  up - dn 0.446 late, -0.332 early, 0 with no transitions,     pass
                                                 pump 23.2, -15.3 and 0.91 uA
vi_mon         vi_mon_sweep       fast_hot_low   high set +105.6, clear +101.8 mV, low set -114.0,            pass
                                                 clear -109.7 mV, 123 uA, leakage 109 pA, MOS 0.89 V
vi_mon         vi_mon_sweep       slow_rc_best   high set +110.3, clear +104.7 mV, low set -149.0,            fail
                                                 clear -138.0 mV, 114 uA, leakage 25 pA, MOS 0.88 V
vi_mon         vi_mon_sweep       fast_rc_worst  high set +94.9, clear +89.8 mV, low set -97.1,               pass
                                                 clear -92.0 mV, 119 uA, leakage 38 pA, MOS 1.00 V
=============  =================  =============  ===========================================================  =======

Failures
--------

Pump leakage when disabled
    The disabled pump passes 12.8 nA into the held vi at fast_hot_low and
    3.7 nA at slow_rc_best, against 0.13 nA at fast_rc_worst. The phase path
    note already holds the 3.7 nA at slow as open: with en low the mirror gate
    rests about 90 mV under vcc, because the cascode's collector leaks from
    that node, and the 32 um output pmos conducts below threshold. The fast
    process at 125 C gives 3.5 times the slow corner's figure, as its lower
    pmos threshold would. The fix named there, a pmos pull-up of the mirror gate to
    vcc behind a level shift of en, is not designed yet. Into Ci (30 pF),
    12.8 nA moves vi by 0.43 mV/us while the phase loop is off.

CTLE peaking outside 6 to 8 dB
    ``ctle_ac`` gives 5.86 dB at fast_hot_low, 5.17 dB at slow_rc_best and
    8.50 dB at fast_rc_worst, where the four locked corners stay between 6.06
    and 7.37 dB. The 6 to 8 dB range is the block's budget at typical, so no
    row of the specification is judged on it. The peaking follows gm times the
    degeneration rppd. Best-case rppd at 125 C (lower resistance, and gm lower
    by the thermal voltage) gives the least, and worst-case rppd at -40 C the
    most. The output pole stays at 15.4 GHz or more. At slow_rc_best one front
    end (``ctle_tran``) still opens a 205 mV eye, against 232 mV at slow, with
    371 mVpp of output. The lane's eye was not run at any crossing.

vi_mon low flag at slow_rc_best
    vi_low sets at vi - vctl = -149.0 mV and clears at -138.0 mV, 49% outside
    its nominal -100 mV (slow gives -120.6 mV), while vi_high sets at
    +110.3 mV. Only the low flag moves, and its hysteresis doubles to 11 mV, so
    the cause lies in the vi side at low vi (about 1.35 V with vctl at
    1.497 V and vdd at 1.14 V) rather than in the tail current times R2, which
    would move both flags alike. One run does not show which device leaves its
    region. The setting point still lies 51 mV inside the end of vi's span.

No operating point for cml2cmos_tran at slow_rc_best
    Neither the deck's 1 us transient search (``optran``) nor the transient's
    own operating point converged ("Transient op failed, timestep too small",
    NaN from nbias outward), so the bench gave no figure. The operating point
    with vdd off failed as well, and the run was stopped after 598 CPU-s in
    its last operating point (bias off). This repeats the
    failure that the CMOS demultiplexer note records for this deck at slow. The
    deck holds neither div2 nor the cross pair of ``clk_drv`` during the
    operating point, which the full demultiplexer bench needs at slow. The
    failure is the bench's, and the converters' figures at this crossing are
    unknown.

No power-up figures for cml2cmos_tran at fast_hot_low
    The transient passed (0 errors in 64 bits, 157 ps of hold against the
    125 ps that a retiming stage must keep), but the two power-up operating
    points that follow it, with vdd off and with the bias off, did not
    converge ("Timestep too small" in the bench's clock follower ``xqc4p``),
    so the deck printed no stress figure for them and exited with an error.
    As at slow_rc_best the failure is in the deck's operating point at
    125 C, and the converters' stress during power-up at this crossing is
    unknown.

Committed div2 bench
    ``div2_tran.sp`` stops before its transient at every corner, tt included,
    on ``.ic v(x1.sp)=...``, because the leaf's slave collectors were renamed
    to the ports ``ocp`` and ``ocn``. Its device-rule lines read the same
    vanished nodes. The crossings were run from a copy with the port nets, as
    described above.

The following passed with little room, and are listed for the next change to
these blocks: band_dac's Vce of 1.547 V at fast_rc_worst (53 mV under the
model's vce_max), the settled Vbc of div2 and demux12 (0.305 V each) and
clk_buf (0.329 V) at fast_rc_worst, which is cold but not slow, the pump's up
and down mismatch of 4.15% at fast_rc_worst (3.8% at fast, and no limit is
written), and the CTLE tail drain of 0.299 V at slow_rc_best, under the 0.31 V
that its note's fix gave at slow. At fast_hot_low bands 0 and 1 overlap by
only 18 MHz, though band 1 alone covers 7.7 to 8.3 GHz there.

Not run
-------

The frequency detector, its pump and its counters (``fd_tran``,
``fd_pump_tran`` and ``fd_count_stray``) were not run at any crossing. Their
shortest benches cost from about 700 CPU-s (``fd_count_stray`` at tt) to
1188 CPU-s (``fd_pump_tran`` at tt), and ``fd_tran`` holds six detectors
whose one-detector cuts take 158 to 182 CPU-s each at tt, so with one ngspice
at a time they did not fit after the blocks above. The lane, the model bench
and the demux bench were not run at the crossings either, so the
specification's rows were compared only through the block benches (VCO
coverage, input capacitance and the device limits).

No block that failed here has been changed since, and no crossed case is
kept as a row yet.
