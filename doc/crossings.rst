Crossings
=========

The rows of each block's shortest bench and of the whole converter at the crossings
of the specification's ranges, from `make crossings` on the schematic
(2026-12-21). The corners are defined in
signoff/crossings/crossings.toml. This file is written by scripts/crossings.tcl.
A blank cell is a row that its bench does not print at that corner or a run that failed.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - ss
     - ff_hot_low
     - ss_cold_high
     - ss_passives_best
     - ff_passives_worst
   * - sampler_ron
     - ohm
     - 124.4
     - 136.4
     - 79.73
     - 123.9
     - 106.5
   * - sampler_hold
     - LSB
     - 0.0001067
     - 0.01205
     - 0.0001067
     - 0.0002133
     - 0.009813
   * - sampler_powerup
     - LSB
     - 0.00096
     - 0.00032
     - 0.00064
     - 0.00128
     - 0
   * - sampler_powerup_first
     - LSB
     - 84.72
     - 26.4
     - 62.85
     - 83.34
     - 4.927
   * - sampler_stress_bulk
     - V
     - 1.214
     - 1.212
     - 1.415
     - 1.265
     - 1.372
   * - array_settle
     - ns
     - 1.593
     - 1.353
     - 1.072
     - 1.328
     - 1.343
   * - msb_decision
     - ns
     - 4.878
     - 2.056
     - 4.686
     - 4.208
     - 2.236
   * - loser_share
     - 
     - 0.01727
     - 0.02442
     - 0.01103
     - 0.02013
     - 0.0231
   * - small_decision
     - ns
     - 6.438
     - 2.676
     - 5.506
     - 5.738
     - 2.766
   * - lsb_decision
     - ns
     - 2.718
     - 1.588
     - 2.516
     - 2.268
     - 1.718
   * - bias_settle
     - ns
     - 53.98
     - 37.22
     - 54.02
     - 54.22
     - 37.76
   * - bias_start
     - uA
     - 2.295
     - 4.081
     - 2.295
     - 2.85
     - 3.275
   * - wake_bias_settle
     - ns
     - 53.98
     - 37.22
     - 54.02
     - 54.22
     - 37.76
   * - core_pd_current
     - uA
     - 0.0001872
     - 0.1788
     - 0.0002209
     - 0.0001854
     - 0.1495
   * - dc_error
     - LSB
     - 
     - 0
     - 0
     - 0
     - 0
   * - wake_error
     - LSB
     - 
     - 0
     - 0
     - 0
     - 0
   * - wake_time
     - ns
     - 
     - 291.9
     - 292.7
     - 305.1
     - 285.7
   * - pd_current
     - uA
     - 
     - 2.893
     - 0.6524
     - 0.5373
     - 3.38
   * - power
     - uW
     - 
     - 129.8
     - 145.9
     - 112.9
     - 170.7
   * - stress
     - V
     - 
     - 1.56
     - 1.416
     - 1.305
     - 1.558
   * - held_error
     - LSB
     - 
     - 0.2137
     - 0.1804
     - 0.2451
     - 0.1633
   * - array_residue
     - LSB
     - 
     - 0.1123
     - 0.2017
     - 0.1043
     - 0.0887
   * - bit_cycle
     - ns
     - 
     - 5.497
     - 5.689
     - 7.228
     - 4.662
   * - conversion_time
     - ns
     - 
     - 40.63
     - 42.65
     - 54.87
     - 34.34
   * - stress_bulk
     - V
     - 
     - 1.56
     - 1.416
     - 1.305
     - 1.558

Rows missed, as signoff printed them (the worst corner of each run):

- sampler_powerup_first: missed on the schematic: 84.71964 LSB (at most 0.1) at ss; 5 values from 4.9267 to 84.72, 5 outside
- stress: missed on the schematic: 1.415557 V (at most 1.32) at ss_cold_high; 2 values from 1.305 to 1.4156, 1 outside
- array_residue: missed on the schematic: 0.2017 LSB (at most 0.1) at ss_cold_high; 2 values from 0.1043 to 0.2017, 2 outside
