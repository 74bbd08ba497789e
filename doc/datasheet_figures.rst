.. figures of the clean-clone CI run of 3a9f609 (started 22:39:22 UTC on 21 December 2026), typed from its log and bench logs; make datasheet writes this table afresh from a signoff run's values

.. list-table::
   :header-rows: 1
   :widths: 24 12 8 10 10 10 10 16

   * - Row
     - Limit
     - Unit
     - tt
     - slow
     - slow_cold
     - fast
     - From
   * - prbs_errors, prbs_bits
     - 0, at least 254
     - bits
     - 0 in 349
     - 0 in 277
     - 0 in 277
     - 0 in 285 (a)
     - lane bench, schematic
   * - prbs_word_bits_typical
     - at least 32
     - bits
     - 35 (0 errors)
     - 24
     - 24
     - 24 (a)
     - lane bench, schematic
   * - eye_height_slow, eye_width_slow
     - 120, 0.55
     - mV, UI
     - 479.2, 0.901
     - 387.3, 0.889
     - 471.5, 0.873
     - 512.5, 0.893 (a)
     - lane bench, schematic
   * - energy (stretch 12)
     - at most 20
     - pJ/bit
     - 16.16
     - 12.70
     - 12.36
     - 20.62 (a)
     - lane bench, schematic
   * - model_eye_agreement
     - at most 20
     - %
     - 1.10
     - 4.67
     - 0.79
     - 2.59
     - model and lane benches
   * - npn_vce
     - at most 1.6
     - V
     - 1.428
     - 1.338
     - 1.449
     - 1.534
     - lane operating point, schematic
   * - mos_stress
     - at most 1.32
     - V
     - 1.207
     - 1.198
     - 1.140
     - 1.260
     - lane operating point, schematic
   * - lane_phase_drift
     - within 0.05
     - UI
     - +0.002
     - -0.023
     - -0.047
     - -0.005 (a)
     - lane bench, schematic
   * - lane_held_offset (missed)
     - 2 to 4
     - MHz
     - +0.83
     - +2.15
     - +0.78
     - +3.08 (a)
     - lane bench, schematic
   * - lane_vi_direction (missed)
     - at least 5
     - mV
     - 2.07
     - 3.43
     - 1.73
     - 5.88 (a)
     - lane bench, schematic
   * - vco_low, vco_high
     - 7.7, 8.3
     - GHz
     - 6.40, 11.49
     - 5.24, 9.08
     - 5.21, 9.30
     - 7.34, 13.41
     - model bench, schematic
   * - vco_cover_low, vco_cover_high (high missed)
     - 7.7, 8.3
     - GHz
     - 5.07, 9.12
     - 4.21, 7.30
     - 4.14, 7.41
     - 5.74, 10.49
     - range bench of signoff/vco.toml, extracted (b)
   * - acquisition
     - at most 25
     - us
     - 18.5
     - 21.2
     - 19.4
     - 17.3
     - model bench, model
   * - jitter_tolerance
     - at least 0.35
     - UIpp
     - 1.20
     - 1.05
     - 1.05
     - 1.37
     - model bench, model
   * - jitter_peaking (missed)
     - at most 0.1
     - dB
     - 0.127
     - 0.085
     - 0.083
     - 0.194
     - model bench, model
   * - proportional_hold_up, _down (missed)
     - at least 10
     - MHz
     - 8.85, 6.19
     - 7.56, 5.79
     - 6.15, 4.53
     - 10.24, 6.83
     - model bench, schematic
   * - bias_tracking (missed)
     - at most 3
     - MHz
     - 3.49
     - 2.08
     - 2.28
     - 17.08
     - model bench, schematic
   * - sampler_offset (missed)
     - within 10
     - mV, 3 sigma of 30
     - -22.9 to +24.1
     - not run
     - not run
     - not run
     - offset bench, schematic
   * - demux_errors, demux_bits
     - 0, at least 512
     - bits
     - 0 in 512
     - 0 in 512
     - 0 in 512
     - 0 in 512
     - demux bench, schematic
   * - monitor_eye_error (missed)
     - at most 15
     - mV
     - 66.5
     - n/a
     - n/a
     - n/a
     - monitor bench, schematic
   * - logic_failures, logic_cases, logic_reset_unknowns
     - 0, at least 8, 0
     -
     - 0, 14, 0 (c)
     - n/a
     - n/a
     - n/a
     - logic bench, RTL
   * - flow_setup_slack, flow_hold_slack, flow_violations
     - 0, 0, 0
     - ns
     - +0.324, +0.055, 0 (c)
     - n/a
     - n/a
     - n/a
     - flow bench, routed logic

(a) The CI run met these rows at fast; the figures are those of the lane
bench run at fast of f748eaf's lane code, whose model eye agreed with the
CI's to 1e-5. (b) Branch runs of c480975 and 095e884; Magic's extraction
gives one varactor of each output the net's metal1 as its source junction
(VCO layout note). (c) The CI run met these rows; the figures are those of
the branch runs of the logic and flow (flow note, logic note). The channel
loss (10.25 dB, 10.0 to 10.5) and the input capacitance (207 to 217 fF, at
least 200) were met in the CI run.
