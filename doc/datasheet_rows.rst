.. Written by scripts/datasheet.tcl from build/signoff/tolsar/spec/values.csv.

Figures from the clean-clone run of .ci/run on revision 2497a33, signoff/tolsar.toml, with the core as its extracted layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Status
   * - dc_error
     - at most 1 LSB
     - 0
     - 0
     - 0
     - transistors, extracted core
     - met
   * - sine_sndr
     - at least 45 dB
     - 49.04
     - 
     - 
     - transistors, extracted core
     - met
   * - wake_error
     - at most 1 LSB
     - 0
     - 0
     - 0
     - transistors, extracted core
     - met
   * - wake_time
     - at most 500 ns
     - 291.5
     - 308.2
     - 283.1
     - transistors, extracted core
     - met
   * - pd_current
     - at most 10 uA
     - 
     - 
     - 3.438
     - transistors, extracted core
     - met
   * - power
     - at most 300 uW
     - 159.1
     - 
     - 
     - transistors, extracted core
     - met
   * - noise_cm600
     - at most 1.5 mV
     - 0.3213
     - 0.2321
     - 0.4866
     - extracted core
     - met
   * - noise_cm100
     - at most 1.5 mV
     - 0.3327
     - 0.2436
     - 0.503
     - extracted core
     - met
   * - offset_shift
     - at most 4.7 mV
     - 0.3662
     - 0.2686
     - 0.9888
     - extracted core
     - met
   * - bias_settle
     - at most 300 ns
     - 80.23
     - 98.22
     - 62.56
     - extracted core
     - met
   * - bias_start
     - at least 1 uA
     - 3.622
     - 2.728
     - 5.833
     - extracted core
     - met
   * - model_sndr
     - at least 45 dB
     - 48.67
     - 48.84
     - 48.64
     - model
     - met
   * - model_sfdr
     - at least 58 dB
     - 65.98
     - 65.1
     - 67.97
     - model
     - stretch, gates nothing
   * - model_agreement
     - at most 1 LSB
     - 0
     - 0
     - 0
     - transistors, extracted core
     - met
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - Icarus, kit cell delays
     - met
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - Icarus, kit cell delays
     - met
   * - flow_setup
     - at least 0 ns
     - 0.14
     - 
     - 
     - routed SAR control
     - met
   * - flow_hold
     - at least 0 ns
     - 0.13
     - 
     - 
     - routed SAR control
     - met
   * - flow_violations
     - at most 0
     - 0
     - 
     - 
     - routed SAR control
     - met
   * - wake_bias_settle
     - at most 150 ns
     - 80.23
     - 98.22
     - 62.56
     - extracted core
     - met
   * - stress
     - at most 1.32 V
     - 1.272
     - 1.214
     - 1.372
     - transistors, extracted core
     - open (signoff/pending)
   * - held_error
     - at most 0.3 LSB
     - 0.0667
     - 0.081
     - 0.059
     - transistors, extracted core
     - met
   * - array_residue
     - at most 0.1 LSB
     - 0.0497
     - 0.0614
     - 0.0487
     - transistors, extracted core
     - met
   * - array_settle
     - at most 2 ns
     - 1.198
     - 1.576
     - 1.163
     - schematic array, extracted core as load
     - met
   * - bit_cycle
     - at most 8 ns
     - 5.408
     - 7.639
     - 4.356
     - transistors, extracted core
     - met
   * - conversion_time
     - at most 75 ns
     - 39.58
     - 56.35
     - 31.2
     - transistors, extracted core
     - met
   * - double_event_plates
     - at most 0.25
     - 0.008825
     - 0.006998
     - 0.01222
     - transistors, extracted core
     - met
   * - double_event_code
     - at most 0 LSB
     - 0
     - 0
     - 0
     - transistors, extracted core
     - met
   * - sampler_ron
     - at most 300 ohm
     - 98.97
     - 124.5
     - 106.8
     - schematic
     - met
   * - msb_decision
     - at most 20 ns
     - 1.928
     - 2.83
     - 1.35
     - extracted core
     - met
   * - loser_share
     - at most 0.25
     - 0.06146
     - 0.04747
     - 0.06934
     - extracted core
     - met
   * - small_decision
     - at most 20 ns
     - 2.488
     - 3.72
     - 1.77
     - extracted core
     - met
   * - cm_current
     - at least 0.85, at most 1.15
     - 0.9487
     - 0.8889
     - 0.9852
     - extracted core
     - met
   * - msb_decision_cm700
     - at most 18 ns
     - 2.188
     - 4.75
     - 1.39
     - extracted core
     - met
   * - lsb_decision
     - at most 4 ns
     - 1.828
     - 2.57
     - 1.37
     - extracted core
     - met
   * - offset_cm600
     - at least -0.3 mV, at most 0.3 mV
     - 0.1038
     - 0.07935
     - 0.1526
     - extracted core
     - met
   * - offset_cm100
     - at least -0.3 mV, at most 0.3 mV
     - 0.1282
     - 0.1038
     - 0.238
     - extracted core
     - met
   * - offset_shift_spread
     - at least -4.7 mV, at most 4.7 mV
     - -0.4992
     - -0.3654
     - -1.42
     - extracted core
     - met
   * - core_pd_current
     - at most 1 uA
     - 
     - 
     - 0.2232
     - extracted core
     - met
   * - sampler_hold
     - at most 0.1 LSB
     - 0.0001067
     - 0
     - 0.01195
     - schematic
     - met
   * - sampler_powerup
     - at most 0.1 LSB
     - 0.0005333
     - 0.00096
     - 0
     - schematic
     - met
   * - sampler_powerup_first
     - at most 0.1 LSB
     - 45.72
     - 84.81
     - 4.217
     - schematic
     - open (signoff/pending)
   * - stress_bulk
     - at most 1.6 V
     - 1.272
     - 1.214
     - 1.372
     - transistors, extracted core
     - met
   * - sampler_stress_bulk
     - at most 1.6 V
     - 1.273
     - 1.214
     - 1.372
     - schematic
     - met
   * - power_compact
     - at most 120 uW
     - 159.1
     - 
     - 
     - transistors, extracted core
     - stretch, gates nothing
   * - share_time
     - at most 5 %
     - 0.01541
     - 0.03342
     - 0.01809
     - extracted core, two comparators
     - met
   * - share_offset
     - at most 0.1 mV
     - 0
     - 0
     - 0
     - extracted core, two comparators
     - met
   * - share_decides
     - at least 1
     - 1
     - 1
     - 1
     - extracted core, two comparators
     - met
