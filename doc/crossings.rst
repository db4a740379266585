Crossings
=========

The rows of each block's shortest bench and of the whole converter at the crossings
of the specification's ranges, from `make crossings` on revision 2497a33
(2026-12-22), with the core as its extracted
layout and the sampler, array and logic as schematics. The corners are defined in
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
     - 124.5
     - 136.5
     - 79.74
     - 124
     - 106.5
   * - sampler_hold
     - LSB
     - 0
     - 0.01205
     - 0
     - 0.0001067
     - 0.009813
   * - sampler_powerup
     - LSB
     - 0.00096
     - 0.00032
     - 0.0005333
     - 0.00128
     - 0
   * - sampler_powerup_first
     - LSB
     - 84.81
     - 26.4
     - 62.93
     - 83.43
     - 4.921
   * - sampler_stress_bulk
     - V
     - 1.214
     - 1.216
     - 1.414
     - 1.248
     - 1.372
   * - array_settle
     - ns
     - 1.576
     - 1.403
     - 1.081
     - 1.321
     - 1.393
   * - msb_decision
     - ns
     - 2.83
     - 1.5
     - 2.617
     - 2.63
     - 1.51
   * - loser_share
     - 
     - 0.04747
     - 0.08602
     - 0.04166
     - 0.0559
     - 0.06404
   * - small_decision
     - ns
     - 3.72
     - 1.81
     - 3.107
     - 3.58
     - 1.95
   * - cm_current
     - 
     - 0.8889
     - 0.9855
     - 0.8895
     - 0.8825
     - 0.9891
   * - msb_decision_cm700
     - ns
     - 4.75
     - 1.54
     - 4.547
     - 4.5
     - 1.53
   * - lsb_decision
     - ns
     - 2.57
     - 1.5
     - 2.387
     - 2.37
     - 1.49
   * - bias_settle
     - ns
     - 98.22
     - 62.37
     - 98.45
     - 95.19
     - 63.89
   * - bias_start
     - uA
     - 2.728
     - 5.833
     - 2.728
     - 2.925
     - 4.83
   * - wake_bias_settle
     - ns
     - 98.22
     - 62.37
     - 98.45
     - 95.19
     - 63.89
   * - core_pd_current
     - uA
     - 0.001017
     - 0.3313
     - 0.001052
     - 0.001018
     - 0.2232
   * - dc_error
     - LSB
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wake_error
     - LSB
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wake_time
     - ns
     - 308.2
     - 291
     - 292.6
     - 306.3
     - 284.5
   * - pd_current
     - uA
     - 0.5417
     - 2.975
     - 0.6567
     - 0.5417
     - 3.371
   * - power
     - uW
     - 138.8
     - 175.1
     - 166.9
     - 132
     - 211.8
   * - model_agreement
     - LSB
     - 0
     - 0
     - 0
     - 0
     - 0
   * - stress
     - V
     - 1.214
     - 1.206
     - 1.416
     - 1.286
     - 1.372
   * - held_error
     - LSB
     - 0.081
     - 0.0566
     - 0.0789
     - 0.0651
     - 0.0733
   * - array_residue
     - LSB
     - 0.0614
     - 0.0387
     - 0.1445
     - 0.0515
     - 0.0483
   * - bit_cycle
     - ns
     - 7.639
     - 5.502
     - 5.625
     - 7.423
     - 4.453
   * - conversion_time
     - ns
     - 56.35
     - 39.11
     - 40.73
     - 54.63
     - 32.48
   * - stress_bulk
     - V
     - 1.214
     - 1.206
     - 1.416
     - 1.286
     - 1.372
   * - power_compact
     - uW
     - 138.8
     - 175.1
     - 166.9
     - 132
     - 211.8

Rows missed, as signoff printed them (the worst corner of each run):

- sampler_powerup_first: missed on the schematic: 84.80935 LSB (at most 0.1) at ss; 5 values from 4.9206 to 84.809, 5 outside
- stress: missed on the schematic: 1.415537 V (at most 1.32) at ss_cold_high; 5 values from 1.2057 to 1.4155, 2 outside
- array_residue: missed on the schematic: 0.1445 LSB (at most 0.1) at ss_cold_high; 5 values from 0.0387 to 0.1445, 1 outside
- power_compact: missed on the schematic: 211.8285 uW (at most 120) at ff_passives_worst; 5 values from 131.96 to 211.83, 5 outside
