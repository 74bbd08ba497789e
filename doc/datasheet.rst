WAIRA receiver slice
====================

WAIRA receives 16 Gb/s NRZ data from a 100 ohm host board trace and delivers
it as a 64-bit word at 250 MHz. It is built in IHP SG13G2: the data path and
the oscillator are npn13G2 current-mode logic on a 2.5 V supply, and bias,
the CMOS demultiplexer and the logic are sg13_lv CMOS on 1.2 V. The clock is
recovered at half rate without a reference. An Alexander phase detector
drives a dual-path pump whose proportional node (vp) and integral node (vi)
steer separate ports of a four-stage ring VCO, the integral port at about
1/16 of the proportional gain, so the integrating capacitor is 16 times
smaller than a single-port loop would need. A rotational frequency detector
with its own pump owns the VCO's highest-gain port (vf), and a 3-bit band
DAC sets the ring's band. The logic searches the band, locks the frequency
and hands the lane over to the phase loop.

Figures in this document come from ngspice on the schematic netlists, from
the drawn and extracted VCO, or from the system model, as each table says,
and each names the run that made it. A short transient proves no low error
rate. Error counts give the number of bits simulated, and every rate quoted
is a model estimate with the jitter it assumes.

Block diagram
-------------

::

  rxp/rxn - rx_input - ctle =+= sampler x2 (data: clk_i, clk_ib) =+= alexander_pd - pump - vp, vi
                            += sampler x2 (edge: clk_q, clk_qb) =+
                            += fd (clocked by data edges) - fd_pump - vf <- vf_preset, trims
  vco (4 stages, 8 phases) <- vf, vp, vi, band current <- band_dac <- band[2:0]
   +- clk_buf (i, q) -> samplers, demultiplexer
  data samplers - demux12 x2 (4 GHz) - demux12 x4 (2 GHz) - cml2cmos x8 - cmos_demux8 x8 - data[63:0]
  div2 x2 (8, 4, 2 GHz) - cml2cmos - cmos_clkdiv - clk_word 250 MHz, clk_logic 125 MHz

Ports
-----

================================  =========  ==================================================  ==================
Port                              Direction  Function                                            In the lane today
================================  =========  ==================================================  ==================
rxp, rxn                          in         100 ohm differential line, 50 ohm to vterm a side   yes
vcc, vdd, vss                     supply     2.5 V, 1.2 V, ground                                yes
data[63:0]                        out        recovered word, first bit received in data[0]       yes
clk_word, clk_logic               out        250 and 125 MHz, rising edges aligned               yes
band[2:0]                         in         VCO band code                                       yes
pd_en, fd_en                      in         phase and frequency pump enables                    yes
fd_trim_up, fd_trim_dn            in         drift steps on vf                                   yes
vf_preset                         in         vf to the search level                              yes
fd_up_c, fd_dn_c [3:0]            out        coarse event counts (events/32), Johnson code       no
fd_up_f, fd_dn_f [3:0]            out        fine event counts, Johnson code                     no
vi_low, vi_high                   out        vi window flags                                     no
mon_code[5:0], mon_err            in, out    eye monitor threshold and mismatch toggles          no
================================  =========  ==================================================  ==================

The last column says whether the port is wired in the lane netlist
(spice/lane.sp) that the lane bench simulates. The cells behind the ports
marked no are drawn with their own block benches, and signoff/pending lists
what keeps each out of the lane.

Operating conditions
--------------------

=================  ============================================
Condition          Range
=================  ============================================
vcc                2.5 V +/- 5%
vdd                1.2 V +/- 5%
Junction           -40 to 125 C
Data rate          16 Gb/s NRZ, PRBS7 and PRBS31 patterns
Channel            10 dB loss at 8 GHz, 100 ohm differential
Far-end source     800 mVppd into 100 ohm, 20 ps edges, 50 ohm a side
=================  ============================================

Every figure is given at the four corners below. The kit's HBT, resistor
and capacitor corners move with the MOS corner.

=========  =======  ======  =====  ======  ===================
Corner     Process  vcc     vdd    Temp.   R, C and HBT models
=========  =======  ======  =====  ======  ===================
tt         tt       2.5     1.2    27 C    typical
slow       ss       2.375   1.14   125 C   worst case
slow_cold  ss       2.375   1.14   -40 C   worst case
fast       ff       2.625   1.26   -40 C   best case
=========  =======  ======  =====  ======  ===================

Electrical characteristics
--------------------------

The table holds every row of the specification and of the project's own
limits with its figure at each corner, its worst margin (negative where the
row is missed) and the netlist that signoff reports for it. It is written by
``make datasheet`` from the values that ``signoff run`` leaves, and its first
line names the run. signoff reports the model bench's rows as schematic,
because the model takes every parameter from schematic block runs at the
corner: acquisition, jitter tolerance and jitter peaking are model
estimates on those parameters, and the channel loss is the board's RLGC
model. The logic and flow rows come from their own commands (RTL in Icarus,
and the routed logic). The sampler offset was run at tt only, as 3 sigma of
30 samples. n/a marks a corner that the row does not name, and no value a
corner where the row's bench printed no figure. acquisition_flagged runs the
model bench's acquisition on the vco extracted from the drawn layout, with the
other blocks from schematic runs. Rows that are not
met stand in ``signoff/pending`` with their reason and the number of
recorded attempts.

.. include:: datasheet_figures.rst

The PRBS7 row is met on the schematic VCO. With the drawn VCO, whose
extracted ring does not reach 8 GHz at slow and slow_cold, the lane cannot
lock at those corners, so the row fails there on the extracted VCO.

How the figures are made:

- lane bench (``python3 -m waira.bench lane``): the whole lane as
  transistors from the channel to the word, one cmos_demux8 branch as
  transistors and the seven others as their first stages. It starts from the
  model's band code and vf, trims vf on the lane's own VCO to 3 MHz under
  8 GHz, and runs PRBS7 for 496 UI at tt (compared from UI 128) and 360 UI
  elsewhere (from UI 64) with a 1 ps step limit. The eye is folded on the
  data sampler's own clock crossings by the bits sent.
- model bench (``python3 -m waira.bench model``): block runs at the corner
  (band ends, port gains, pump current, loop filter, pulse response, fd_pump
  and its preset)
  and the model built from them: peak-distortion eye, phase-domain loop for
  jitter transfer and tolerance, and the acquisition with the RTL in Icarus.
- demux bench: the full 1:64 demultiplexer with its clocks, 512 bits.
- offset bench: the data sampler over 30 fixed-seed mismatch samples.
- monitor bench: the monitor latch scanning a recorded sampler-input
  waveform of a short lane run at tt.
- logic bench: the RTL closed around the acquisition model in Icarus, with a
  case where lock cannot succeed and a reset test.
- flow bench: the logic through the kit's stock OpenROAD flow at its slow and
  fast corners with a 5% derate.
- range bench of signoff/vco.toml: the drawn VCO, extracted with capacitance,
  at its band ends.

Power
-----

Supply currents of the lane (lane bench in the clean-clone CI runs of
0bc54e2 and 3437832, which gave the same figures, schematic):

============================================  ==========  ========  ========
Group                                         Supply      tt        fast
============================================  ==========  ========  ========
input and CTLE                                vcc         8.19 mA   10.10 mA
VCO, band DAC and clock buffers               vcc         24.95 mA  30.34 mA
samplers, phase detector and pumps            vcc         24.04 mA  29.27 mA
frequency detector                            vcc         12.22 mA  14.82 mA
CML demultiplexer and dividers                vcc         28.92 mA  35.06 mA
bias                                          vcc         1.62 mA   1.95 mA
converters and clock divider                  vdd         4.62 mA   5.59 mA
one CMOS 1:8 branch (counted eight times)     vdd         0.30 mA   0.33 mA
first stages of the other seven branches      vdd         0.37 mA   0.41 mA
bias                                          vdd         0.31 mA   0.37 mA
============================================  ==========  ========  ========

The analog lane energy, VCO and clock buffers included and the logic
excluded, is 16.16 pJ/bit at tt in that run (20.62 at fast). The stretch
target of 12 pJ/bit is not met. The eye monitor, fd_count and vi_mon were
not in the lane of that run, so their currents are not in these figures.
vi_mon has since been placed on vcc_fd and vdd_bias. With it the lane bench
gave 12.29 mA on vcc_fd, 0.351 mA on vdd_bias and 16.18 pJ/bit at tt, and
20.64 pJ/bit at fast (schematic, clean-clone CI run of 3d50d9a).

Loop
----

=====================================  =========  =========  =========  =========
Figure                                 tt         slow       slow_cold  fast
=====================================  =========  =========  =========  =========
proportional hold up, MHz              8.85       7.56       6.15       10.24
proportional hold down, MHz            6.19       5.79       4.53       6.83
ring move for 1% of bias, MHz          3.49       2.08       2.28       17.08
jitter transfer peaking, dB            0.127      0.085      0.083      0.194
jitter tolerance at 10 MHz, UIpp       1.20       1.05       1.05       1.37
bang-bang dither, UIpp                 0.042      0.035      0.034      0.051
acquisition from a band edge, us       18.0       22.2       20.3       17.1
=====================================  =========  =========  =========  =========

These loop figures come from the model bench in the clean-clone CI run of
3437832 (model on schematic blocks, Rp 2 kohm). The runs of 3a9f609 and
0bc54e2 gave the same figures but for the acquisition, whose model then ran
a preset that the lane did not carry. The jitter tolerance is a model
estimate at 1e-12 with 0.01 UI rms random jitter and the sampler offset of
the mismatch bench. The holds, the peaking at tt and fast, the bias
tracking at tt and fast and the dither budget of 0.025 UIpp are not met
(signoff/pending).

The acquisition model moves vf with the mean of fd_pump's up and dn
currents, here and in the figure table's acquisition rows. A copy of it
that gives each event its own current locked from the top band edge at
slow in 25.18 us, over the 25 us limit (model on the model bench curves of
1f00e3a, schematic blocks), so the row at slow rests on the mean
(signoff/pending, fd_pump_current).

With vi_mon's flags reaching the logic, fd_pump's measured trim steps
(+0.107 and -0.092 mV) and the drawn vco's band ends and port gains, the
acquisition at tt locked all 12 cases (two band edges, six random-jitter
seeds) in at most 21.04 us against 25 us, which meets the row
acquisition_flagged (model bench of 73931eb at tt outside CI, model on
schematic blocks and the extracted vco). The figure table above comes from
an earlier run, before fd_pump's trims were made small, and prints no value
for that row.

Plots
-----

.. figure:: img/channel_loss.png

   Channel SDD21: ngspice AC of the RLGC ladder against the ABCD model,
   10.25 dB at 8 GHz (model bench).

.. figure:: img/eye_tt.png

   Sampler-input eye at tt, folded on the data sampler's clock (lane bench,
   schematic, the main job's run).

.. figure:: img/vco_layout.png

   The drawn VCO (Magic, DRC clean and LVS matched in signoff/vco.toml, no
   part over 20 um from a substrate tie in ``make layout``; ``make
   layout-picture``).

.. figure:: img/flow_final.png

   The logic routed by the stock OpenROAD flow (flow bench).

.. figure:: img/training_tt.png

   Acquisition from the bottom and the top band edge on PRBS31: the RTL
   sequencer in Icarus closed around the model (``make training-plot``,
   model, curve file waira/data/curves_tt.json, which an earlier model bench
   run wrote). The sequencer starts at the middle band (4), searches down to
   band 2, tries band 3 and returns to band 2, locks the frequency with vf
   and hands over to the phase loop. vi then runs to the top of its swing
   for about 4 us while the phase loop pulls in.

Eyes at the other corners and a bathtub or jitter tolerance plot are not
made yet (signoff/pending, datasheet).
