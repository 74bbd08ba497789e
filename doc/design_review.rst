Design review
=============

The plan was reviewed against the specification before any circuit was drawn,
by working concrete cases through it. Each fault below carries its failing
case, its severity, the fix taken and the test or run that covers it. A second
set of cases came from a later reading of the plan and the specification
(C1 to C5). The status column says whether the covering test exists in the
project now and what its last run showed.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, status
   * - R1
     - A rotational detector that samples the half-rate clocks at data edges
       gives a sign that follows the run-length mix of the data, and fires
       both ways in lock, so frequency lock fails from every band.
     - serious
     - The detector samples full-rate references X = clk0 xor clk90 and
       Y = clk45 xor clk135 at data edges. Changes of Y count events and X
       gives their direction. Every ring stage carries an equal load.
     - ``make -j3 fd-r1``: the 18 offset cases (1, 10 and 100 MHz above and
       below 8 GHz on PRBS31, 1010 and 1100 data) and the two lock cases at
       +/-0.2 UI, one ngspice run each at a 2 ps step limit chosen against
       0.5, 1 and 4 ps. At tt (schematic) all 20 pass: every offset case gave
       a net count of exactly 2 in the direction that corrects the offset,
       with no event of the other sign, and both lock cases gave no event
       (4.8 CPU-hours). The other corners have not been run.
   * - R2
     - Samplers fed from emitter followers have no headroom at slow_cold,
       and the off-side data transistor exceeds vce_max at fast.
     - serious
     - The CTLE's collectors are the data bus. Samplers take data at
       collector level and clocks one follower lower. MOS tails stay under
       1.32 V at the drain.
     - Rows npn_vce and mos_stress from the lane's operating point at every
       corner (``waira.netlist.stress``, tested in ``tests/test_netlist.py``),
       and the sampler bench at slow_cold (``benches/blocks/sampler_tran.sp``:
       32 bits error-free, worst Vbc 0.243 V at the operating point).
   * - R3
     - A ring that spans 6.4 to 9.8 GHz at typical tops out near 7.9 GHz at
       slow and bottoms near 8.0 GHz at fast.
     - serious
     - Eight bands over about 6.0 to 11.0 GHz at typical, each reaching
       1.3 band steps with vf.
     - The model bench's sweep of every band code against vf at all four
       corners (rows vco_low and vco_high). Schematic, model bench runs: the
       covered range is 5.93 to 12.35 GHz at tt, 4.80 to 8.75 GHz at slow,
       4.91 to 10.76 GHz at slow_cold and 7.00 to 16.38 GHz at fast.
   * - R4
     - Nothing sets the ring's phase against the data, so the loop is still
       settling in the compare window, and a start with uic warms the
       devices during the run.
     - serious
     - Start from the DC operating point with a kick on one ring stage, trim
       vf on the lane's own VCO, and delay the transmitter so that the first
       data edge meets the clk_q crossing. Fold the eye on the data sampler's
       own clock and print the phase drift.
     - The lane bench's start state, and ``make r4``: the lane at tt with
       the transmitter stepped 0, 0.25 and 0.5 UI and with vf 5 mV high
       (schematic, results in the lane note). Computed start and 0.25 UI:
       error-free, eye 0.91 and 0.83 UI. 0.5 UI: error-free but the eye
       is smeared to 56% of the model's (miss, kept). vf 5 mV high: 127
       errors in 533 bits, the phase slips (miss, kept). The two misses
       are the failing cases that the trim and the alignment remove.
   * - R5
     - The sequencer declares lock with no data, at an alias band, or while
       the loop still slips.
     - serious
     - Data-presence test, signed bisection, single-event count resolution
       and lock only after 4 us with no event, data present and both pumps
       on.
     - Logic bench cases around the model. Not built yet (pending).
   * - R6
     - Drift after lock runs vi out of its span and errors come in bursts.
     - moderate
     - vi_mon flags vi near either end and the sequencer steps vf with the
       trims.
     - Model run with a temperature ramp and leakage on Cf. Not built yet
       (pending).
   * - R7
     - A fixed compare window ignores the demultiplexer's latency.
     - moderate
     - Bits sent from UI 256 on are compared wherever they have arrived by
       the end, and the bench prints the bits compared at each output.
     - ``tests/test_measure.py`` (known latency, slipped bit, swapped
       order) and the lane's per-output counts.
   * - R8
     - clk_logic follows the VCO, from about 75 to 215 MHz, while the flow
       would time 125 MHz.
     - moderate
     - Time-outs counted at the slowest clock, the flow at the fastest plus
       5%, and cmos_clkdiv dividing over the whole span.
     - cmos_clkdiv bench at 3.5 GHz in at fast. The flow and the logic bench
       are not built yet (pending).
   * - R9
     - The power table under-counted the detectors and the 1.2 V supply.
     - moderate
     - Recomputed budget, 250 mW or 15.6 pJ/bit.
     - The lane prints each supply group's current (figures i_vcc_in_ma and
       so on, one for each group of the power table).
   * - R10
     - The CPU budget left out the demultiplexer bench and the fault runs.
     - moderate
     - Faults aim at short benches, never at the lane.
     - Every bench prints cpu_s and wall_s, which the CI log carries for each
       bench and corner, and each ngspice run prints its own CPU seconds.
       Measured on a clean-clone CI: model 642 to 908 CPU-s a corner (budget
       240), demux 1229 to 2006 (budget 1800), lane about 3650 at tt (budget
       1200); over budget, carried into the next milestone.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, status
   * - C1
     - With the VCO trimmed to 1 MHz and the data aligned, the lane passes
       over 800 UI even with the phase loop dead.
     - serious
     - The lane starts its VCO 3 MHz below 8 GHz. The project's own rows
       hold the sampling phase's drift over the compared window within
       0.05 UI and require vi to rise.
     - Rows lane_phase_drift and lane_vi_direction of signoff/waira.toml.
       Lane bench at tt: drift -0.0005 UI (met); vi rose 4.98 mV against
       the row's 5 mV (not met, listed).
   * - C2
     - Edge spread at the slow corner lets the frequency detector fire in
       lock, so a lock rule of no event for 4 us times out.
     - serious
     - Declare lock on a near-zero net count with total events under a
       limit, and put the channel's edge spread into the acquisition model.
     - Sequencer and acquisition model. Not built yet (pending).
   * - C3
     - With 0.92 GHz of vf travel, a lock at -40 C in a band overlap runs
       out of vf at about 39 C.
     - serious
     - vf travel must cover one band step plus twice the full-range drift
       (over 1.16 GHz), and the search must leave that drift on both sides.
     - Model run with a temperature ramp after lock. Not built yet
       (pending); the VCO's vf travel is recorded in the VCO notes.
   * - C4
     - A band search that starts from whatever vf the last attempt left
       can pick a band that cannot reach 8 GHz.
     - serious
     - A preset holds vf near its low end during the search, and the
       search picks the highest code that still reads slow.
     - Acquisition cases from both extremes of stored vf. Not built yet
       (pending).
   * - C5
     - A 4-bit Johnson count wraps at about 3% frequency error, so the
       logic reads the wrong sign.
     - serious
     - Divide the events by 32 ahead of the Johnson counter, so one count
       covers every edge of the slowest clk_logic period.
     - Event counter in fd and the logic bench. Not built yet (pending).
