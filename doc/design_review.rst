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
     - The R1 matrix: the 18 offset cases (1, 10 and 100 MHz above and
       below 8 GHz on PRBS31, 1010 and 1100 data) and the two lock cases at
       +/-0.2 UI, one ngspice run each at a 2 ps step limit chosen against
       0.5, 1 and 4 ps. At tt (schematic) all 20 pass: every offset case gave
       a net count of exactly 2 in the direction that corrects the offset,
       with no event of the other sign, and both lock cases gave no event
       (4.8 CPU-hours). The other corners have not been run. The decks were
       written with the generated fd schematic, and their writer went with it,
       so the matrix cannot be rerun from the tree at present.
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
     - Logic bench cases around the acquisition model (model, RTL in
       Icarus): PRBS31 from both band edges and from vf at both ends lock in
       16.7 to 21.8 us; no transitions, the alias band and a band below
       8 GHz end in failure. Pass.
   * - R6
     - Drift after lock runs vi out of its span and errors come in bursts.
     - moderate
     - vi_mon flags vi near either end and the sequencer steps vf with the
       trims.
     - Logic bench case ramp_165k holds over 165 K at slow on the model's
       vi flags and trims (R14). vi_mon is placed in the lane and its
       flags reach the lane's ports, but the lane bench runs no logic, so
       no trim has been sent in a transistor run, and the model's flags
       sit at +-0.2 V where vi_mon's sit at +-0.1 V. Open.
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
     - The acquisition model holds the channel's edge spread, and the
       sequencer locks on a fine net within +/-2 with a total under 256 a
       window; the logic bench's slow eye cases lock. Pass on the model.
   * - C3
     - With 0.92 GHz of vf travel, a lock at -40 C in a band overlap runs
       out of vf at about 39 C.
     - serious
     - vf travel must cover one band step plus twice the full-range drift
       (over 1.16 GHz), and the search must leave that drift on both sides.
     - Model run with a temperature ramp after lock: the logic bench's
       ramp_165k case holds. vf travel against one band step plus twice
       the 165 K drift is 1.016 against 0.955 GHz at tt, 0.545 against
       0.507 at slow, 1.069 against 0.468 at slow_cold and 1.693 against
       1.506 at fast (model bench, schematic, PTAT band_dac). Passes on the
       model.
   * - C4
     - A band search that starts from whatever vf the last attempt left
       can pick a band that cannot reach 8 GHz.
     - serious
     - A preset holds vf near its low end during the search, and the
       search picks the highest code that still reads slow.
     - Rows acquisition_from_bottom and acquisition_from_top: the model
       bench reads the lane's preset wiring from its netlist and measures
       fd_pump's preset. A tied-off preset failed from the top at tt. The
       lane now carries vf_preset to fd_pump.
   * - C5
     - A 4-bit Johnson count wraps at about 3% frequency error, so the
       logic reads the wrong sign.
     - serious
     - Divide the events by 32 ahead of the Johnson counter, so one count
       covers every edge of the slowest clk_logic period.
     - fd_count_tran at tt (schematic): the coarse count steps exactly 32
       events apart in both directions; at slow it does not step. Open.

Findings of the second review
-----------------------------

The acquisition, the event counts, the logic and the simulation cost were
planned after the first lane. Working cases through that plan gave the
findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, status
   * - R11
     - With the phase loop off during frequency lock, the phase rests where
       the edges straddle a Y boundary (about 90% of resting phases at the
       slow corner's 0.55 UI eye), cancelling events tick each coarse count
       about 45 times in 2 us, and a net count held at zero never occurs,
       so the sequencer times out.
     - serious
     - pd_en comes on with fd_en, and frequency lock is accepted on a net
       coarse count within +/-1 over 2 us.
     - Logic bench case at the slow corner's eye with the phase started on
       a Y boundary. The case slow_eye_y_boundary of the logic bench
       (model, RTL in Icarus) reaches frequency lock within its time-out and
       then locks. Passes.
   * - R12
     - In lock the ordinary edges sit on X boundaries, so a direction taken
       from the returning edge of a jitter excursion is random and half the
       pairs leave a net of +/-2; lock is refused at slow and vf is pushed
       while locked.
     - serious
     - Both events of a pair take their direction from the X sample of the
       edge beyond the Y boundary, in the detector and in the model.
     - fd transistor bench with edges dithered across a Y boundary at the
       lock phase, and the logic bench's lock case at the slow eye.
       The acquisition model
       takes the new rule, and its tests show a net of zero in every 4 us
       window at the slow eye against up to -22 with the old rule; the
       logic bench's slow_eye_jitter case locks. The fd schematic still
       takes X at the latest edge, and its dithered-edge bench is not
       built. Open.
   * - R13
     - Half of a 4-bit Johnson counter's sixteen states lie on a second
       cycle, where an event flips three bits, so a counter that powers up
       there gives differences that mean nothing.
     - serious
     - Every Johnson counter has a reset and the self-correcting feedback.
     - fd_count bench from each stray state, and the logic bench reading
       counts from a random start state. fd_count_stray at tt
       (schematic): all eight stray codes return within 1 to 5 events and
       then step once an event; the logic bench's johnson_stray_start case
       passes. fd_count at slow has not yet stepped (see the fd_count
       note). Open at slow.
   * - R14
     - The ring's top of range moves about 12 MHz/K between slow_cold and
       slow, against the 1.4 MHz/K that sized vf's travel, so a lane locked
       hot and then cooled runs vf to its rail and slips.
     - serious
     - Measure a fixed band's drift between slow and slow_cold, size vf's
       travel and the search level from it, and cut the ring's temperature
       coefficient in its bias where vf cannot cover it.
     - VCO bench drift figure at each process corner, and the logic bench's
       165 K ramp after lock. band_dac's unit current is now PTAT with a
       PTAT offset, so the drift per code is -263 to +31 ppm/K (model
       bench, slow against slow_cold, schematic) and the 8 GHz band at slow
       drifts -0.14 MHz/K, where it drifted 8.9 MHz/K before. The search
       band holds 8 GHz over +/-165 K at every corner with vf inside its
       travel (acquisition tests on the product's curves), and the logic
       bench's ramp_165k case holds through the 165 K cooling ramp at slow
       with vf ending at 1.453 V in 1.32 to 1.72 V. Passes on the model;
       the drawn leaf's drift at the tt and fast processes is taken from
       slow's per code and not yet measured.
   * - R15
     - With fd_en on after lock, an 8 MHz residual is pulled out by the
       frequency loop within nanoseconds, so the case meant to refuse lock
       passes or the model is bent.
     - moderate
     - The model holds vf for that case, so the residual stays and lock
       must be refused.
     - Logic bench case with vi clamped and vf held. The logic bench's residual_8mhz case is refused
       (no phase lock). The sequencer also releases fd_en from phase lock
       on, because the acquisition model slipped at the slow eye with the
       frequency pump left on. Passes.
   * - R16
     - At 16 GHz the detector is as quiet as at 8 GHz and each bit is
       sampled twice, so PRBS31 shows 0.25 transitions a bit, exactly the
       presence threshold, and lock is declared at twice the rate.
     - serious
     - Lock requires 0.4 transitions a bit or more.
     - Logic bench case with the VCO near 16 GHz. With the PTAT band_dac
       the fast corner tops out at 13.43 GHz, so the twice_rate case runs
       on a frozen test curve file whose band 7 reaches 16.14 GHz, standing
       in for a wider extracted or mis-set oscillator. The case is refused
       (no phase lock, VCO at 16.00 GHz), and the planted fault that drops
       the transition test makes it lock at 16.00 GHz. Passes.
   * - R17
     - At the first lane's cost the lane bench alone exceeds its budget
       and a whole run is about 670 CPU-minutes.
     - moderate
     - Step limits and solver settings chosen by measurement against finer
       ones, and each bench's allotment set from a measured run.
     - CPU seconds of each bench and corner in the CI log, and the note on
       step limits. On the last clean-clone CI the
       lane took 4384 to 6572 CPU-s a corner (budget 1200), the demux bench
       1374 to 2331 (900), the model bench 295 to 498 (240) and the logic
       bench 209 (180). Open.

Findings of the third review
----------------------------

The lane lost its slow corners after the PTAT band_dac and the shorter run,
and CI came close to its time limit. Working the lane's loop and CI's
schedule through concrete cases gave the findings below. The status
column names the run that covers each, and CI's figures are in the closing
section of this table once its clean-clone run has been read.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run, status
   * - R18
     - With PRBS the pump is silent on a UI without a transition, so the
       proportional path holds 0.5·Kp·Icp·Rp: 5.5 MHz at tt and 4.4 MHz
       at slow and slow_cold, against a start offset of 3 MHz, a trim
       tolerance of 1 MHz and the ring's moves during a run.
     - serious
     - Rp from 1 kohm to 2 kohm and Cp from 0.5 pF to 77 fF in the pump
       leaf, which doubles the hold. Rp of 5.6 kohm met 10 MHz in both
       directions at every corner but peaked 0.42 dB at fast on the finer
       peak search, and no Rp meets both, because the vp varactors rest on
       the flat tail of their C-V curve. The remaining fix lies in the
       vco's vp port.
     - Model bench figures hold_up_mhz and hold_down_mhz (rows
       proportional_hold_up and proportional_hold_down, 10 MHz or more).
       With Rp 5.6 kohm: down 13.78 / 13.23 / 10.12 / 13.94 MHz at tt /
       slow / slow_cold / fast (model bench, schematic). With Rp 2 kohm the
       figures are the CI's below. Open (listed), with jitter peaking and
       the dither budget.
   * - R19
     - The trim reads the ring over 1.5 to 2.5 ns, yet the ring kept
       slowing for at least 16 ns after it, so the loop saw about 10 MHz
       where the trim left 3.
     - serious
     - The cause was found by a 16 ns idle run of the whole lane at tt and
       slow: nbias drops below its operating point when the holds open
       and recovers with a time constant of 20 to 31 ns, and the ring
       followed it at -13.4 MHz/mV (about -9 MHz at tt and -13 MHz at
       slow after the trim). The fix is R20's. The lane bench prints the
       offset the loop held and the drift it did not hold, and the drift
       of nbias over the compared window. With R20 in, the ring still
       slowed by 7.6 MHz at tt and 14.5 MHz at slow from the trim's window
       to its settled frequency, with or without data: the held operating
       point pins one ring node, so one npn13G2 of every pair heats with
       the whole tail current, and the self-heating settles over about
       4 ns after the release (free runs of 6 ns, lane note). The trims
       now last 5.5 ns and are read from 4.5 to 5.5 ns.
     - Lane bench figures held_offset_mhz (row lane_held_offset, 2 to
       4 MHz at tt and slow), unheld_offset_mhz and nbias_drift_mv. Idle
       runs in the lane note. Status from the CI below.
   * - R20
     - band_dac's PTAT unit and offset did not follow nbias, so 1% more
       bias reference moved the ring by -23 to -29 MHz at the four corners.
     - serious
     - band_dac's unit and offset are nbias currents scaled by the ratio of
       an rsil and an rppd resistor, which keeps the temperature slope of
       R14 and scales with the ring's references.
     - Block bench band_dac_bias_track.sp and the model bench figure
       nbias_track_mhz (row bias_tracking, 3 MHz or less): 2.60 / 2.07 /
       1.53 / 15.00 MHz at tt / slow / slow_cold / fast (schematic). Fails
       at fast, where the 8 GHz band is code 0 and the vco's own references
       move the ring -17 MHz for 1% (listed).
   * - R21
     - Port gains read after one step in one direction carry the ring's
       drift, about 5 MHz/V for each MHz/ns.
     - moderate
     - Each port steps -, +, +, - with the pairs averaged, after a 6 ns
       start.
     - The same run with the order reversed at tt and fast: Kp within
       1.3% and 1.8%, Ki within 1.5% at tt and 4.2% at fast against 3%
       (model bench, schematic; listed).
   * - R22
     - The operating point and the trims held the transmitter at zero,
       while PRBS7 starts with ones, so the lane run launched an edge that
       the last trim never had.
     - moderate
     - The operating point and every trim hold the transmitter at the
       pattern's first bit.
     - Lane bench figures launch_data_mv and launch_clock_ps, the last
       trim and the lane run overlaid from 0 to 2 ns: 0.000 mV and
       0.000 ps at tt (lanebench run). Status from the CI below.
   * - R23
     - CI took 99 minutes with the slow lane as its critical path, whose
       every run spent about 300 s in an initial solution from the
       restored ``.ic`` at 125 C.
     - serious
     - Each trim and the lane run find the held operating point
       themselves and open the holds in the first picosecond, the ring's
       gains run goes beside the operating point and the first two trims
       side by side, and the lane runs 424 UI away from tt.
     - Time to the first point of a trim at slow: 613 s with the ``.ic``
       and 350 s with the held start (rusage, loaded machine, lane note).
       The CI's wall time is below.
   * - R24
     - The monitor row needs a lane of its own, since benches share no
       results.
     - moderate
     - The monitor bench runs the lane's front end at tt with every load
       of the data bus and bench clocks, records the sampler input and
       scans the monitor latch on that recording, so it needs no trims.
     - Monitor bench, about 570 CPU-s at tt (monitor note). The scan finds
       no threshold, because the eye at tt is wider than the DAC's span
       (row monitor_eye_error, listed).
   * - R25
     - At slow about half of the lane's CPU gave no row figure.
     - moderate
     - 360 UI from UI 64 away from tt (277 bits against 254), the first
       two trims side by side 80 MHz apart, and a target between them
       taken on their line without a third trim.
     - The lane bench prints each step's CPU and wall seconds.
   * - R26
     - A fault on a model row reruns the model bench at every corner and
       can add 10 to 25 minutes at the end of CI.
     - moderate
     - Faults are aimed at the shortest bench that shows them. The logic
       fault runs the logic bench. The two circuit faults (fd_pump's preset
       pin tied to vss in the cdr, on the acquisition row, and a pad
       estimate typed at a tenth of its value, on the input capacitance
       row) each rerun the model bench at the four corners. In the
       clean-clone CI run of 3d50d9a the model bench took 431 to 481 CPU-s
       a corner and the three faults 857 s, within a 54-minute run.
     - The faults' time in the CI log. The layout fault (a reference
       resistor of the vco drawn 0.8 um long in place of 1.8 um) lives in
       the vco's own configuration and is caught by LVS.
   * - R27
     - The model, lane and demux benches started two ngspice workers each
       while signoff counts one core a bench, and the lane's time-out of
       150 minutes lay past CI's 120.
     - moderate
     - One ngspice process at a time in every bench (``WAIRA_JOBS`` is 1
       by default), except the lane's first two trims and its gains run
       beside its operating point. Bench minutes: model 20, lane 110,
       demux 45, logic 10.
     - wall_s against cpu_s of each bench in the CI log.
   * - R28
     - One fd_pump trim moved the drawn ring 1.35 MHz against vi_mon's
       0.76 MHz window, so flagged acquisition at tt took 32 us.
     - minor
     - Trims steered from sources that stay on: +0.107 / -0.092 mV, 21.0 us.
     - acquisition_flagged, model bench at tt.
   * - R29
     - Parts of the drawn vco's dummy tail halves lie up to 34 um from a
       substrate tie (LU.b), and the kit's deck passes them.
     - serious
     - A vss tie strip under each pair of halves.
     - ``layout/latchup.py`` in ``make layout``, part by part, and its
       tests: no part over 20 um.
   * - R30
     - README and datasheet gave acquisition at slow as met, resting on the
       mean of fd_pump's up and dn currents.
     - minor
     - Both say so; the top edge took 25.18 us with each its own current.
     - fd_pump_current in signoff/pending.

Status of the third review's findings in the clean-clone CI of 8ad5b8b
(schematic, model bench and lane bench at the four corners):

- R18: holds up / down 8.85 / 6.19, 7.56 / 5.79, 6.15 / 4.53 and
  10.24 / 6.83 MHz at tt, slow, slow_cold and fast, against 10 MHz. Open.
- R19: the lane held +10.6 MHz at tt and +3.4 MHz at slow against 2 to
  4 MHz, and nbias drifted 0.3 to 0.4 mV. nbias no longer explains the
  loss, but the ring runs 11 to 14 MHz slower with data than in its idle
  trim (lane note). Open, and the lane slips at slow and slow_cold (37 and
  33 errors in 277 bits).
- R20: 2.60, 2.07, 1.53 and 15.00 MHz for 1% at tt, slow, slow_cold and
  fast. Passes at three corners and fails at fast.
- R21: met at tt and for Kp at fast, Ki at fast 4.2% against 3%. Open.
- R22: launch difference 0.000 mV and 0.000 ps at every corner. Passes.
- R23, R25, R27: the fast lane was the longest run at 5965 s of wall time,
  its four runs each starting with the 50 ps pseudo-transient, and the slow
  lane took 5021 s with four trims. The whole CI took 106 minutes against
  90 (10:06:30 to 11:52:51 UTC). Open.

Status in the clean-clone CI run of 7ffaeb6 (schematic; the run was stopped
after its lanes, see the README):

- R18: unchanged on the schematic of the lane (8.85 / 6.19 MHz at tt and
  so on). Accumulation varactors beside the vp inversion varactors, Rp
  2.14 kohm and no Cp met 10 MHz both ways at every corner on the model
  bench, but peaked 0.192 / 0.089 / 0.118 / 0.278 dB, so that port waits
  on its own branch for the drawn vco and a lane run. Open.
- R19: the trims are read after the ring's self-heating has settled, and
  the lane is error-free at all four corners with drifts of +0.001,
  -0.020, -0.032 and -0.004 UI. The loop held +0.88 MHz at tt and +2.63 MHz at
  slow against 2 to 4 MHz. Open at tt.
- R20: 2.60 / 2.07 / 1.53 / 15.00 MHz as before. Fails at fast.
- R22: the weighted trims and the lane run lie within 12.4 mV and 0.56 ps
  at tt, from the samplers' kickback at the two trims' ring phases.
- R23, R25, R27: under the full load of CI the lane took 76 minutes at tt,
  69 at slow, 78 at slow_cold and 98 at fast, whose first two trims lay on
  one side of its target, so it ran a third of 15 minutes. signoff starts its benches in
  the order of the specification's rows, which puts the flow last, so the
  flow now takes every core that the transistor benches leave. The
  whole-CI time of the final commit is not measured. Open.

Changes after the CI of 798ac7b (116 minutes), for R23, R25 and R27:

- The lane decks run KLU. It gave the sparse solver's time points, Newton
  iterations and crossings (within 2e-8 ps) on a trim deck at tt in 17% less
  CPU, and the operating point at fast within 5 nV (step limits note). The
  fast lane then took 4050 CPU-s and 3963 s of wall time, error-free in
  285 bits, against 6416 and 5858 in the CI of 7ffaeb6 (lane note).
- The lane's start state runs both ends of each band on its way side by
  side, and its port gains run beside the operating point, the trims and
  the lane run, so only the operating point, the two trims and the lane run
  lie on its critical path.
- The flow is pipelined and routes with lower density, 1029 CPU-s and 620 s
  on two threads against 3608 and 1444 s on three (flow note), with setup
  slack +0.324 ns at slow.
- The configurations in signoff/ run side by side, so the vco's analog
  configuration no longer adds its minutes to CI.
- The model bench stays at about 1000 CPU-s a corner: every cut of its band
  ends and gains moved the holds or the peaking by more than a tenth of
  their margins, and its bias tracking runs now take trap at 0.5 ps, which
  a comparison against finer limits showed to be needed (3.49 MHz at tt
  against the 2.60 that gear at 2 ps read). For R26, the fault on a model
  row is therefore not wired (listed).

Status in the clean-clone CI runs of 3a9f609 and 0bc54e2 (schematic, 81
minutes each, the same figures; signoff/waira.toml SIGNOFF OPEN with 26 of
34 rows met):

- R18: holds 8.85 / 6.19, 7.56 / 5.79, 6.15 / 4.53 and 10.24 / 6.83 MHz.
  Open (three attempts recorded).
- R19: error-free at all four corners; held +0.83 MHz at tt and +2.15 MHz
  at slow against 2 to 4 MHz. Open at tt.
- R20: 3.49 / 2.08 / 2.28 / 17.08 MHz with the tracking runs at
  trapezoidal and 0.5 ps. Fails at tt and fast.
- R23, R25, R27: the lanes took 3315 to 3821 s of wall time, the longest
  at fast, and the whole CI 81 minutes against 90. signoff/vco.toml failed
  in the run of 3a9f609 on a deck that lacked the drawn detector's cells,
  and passed its checks in the run of 0bc54e2 with vco_cover_high listed.
- R24: the monitor bench gives a figure, 66.5 mV against 15 (1273 CPU-s).
  Open.
- R26: the one fault in CI is on the logic bench (363 s). The circuit
  faults are not wired (listed), so the faults' time is not yet measured
  with them.
- R1: the detector was drawn by hand and its deck writer went with its
  generator, so the 20-case matrix cannot be rerun from the tree (listed as
  fd_r1_decks). Its last run stands for the generated schematic only.
