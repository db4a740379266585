Crossings
=========

Each block's shortest bench at the crossings of the specification's ranges, from
`make crossings` on the schematic (2026-12-21).
The corners are defined in signoff/crossings/crossings.toml. This file is written by
scripts/crossings.tcl; do not edit it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
   * - sampler
     - ss
     - top_settled 1.17, top_woken 0.020002, top_before 1.17, top_after 1.1675, boost_start 1.08, boost_end 1.08, boost_tracked1 0.98107, boost_tracked2 1.0381, boost_tracked3 0.98612, boost_tracked4 0.98133, boost_tracked5 0.98123, boost_tracked6 0.9814, boost_tracked7 0.9813, edge_fast 2.3501e-06, edge_row 2.4101e-06, edge_slow 2.4701e-06, held_reference 1.1857, held_fast 1.1857, held_row 1.1857, held_slow 1.1857, powerup_boost_v 0.17218
   * - sampler
     - ff_hot_low
     - top_settled 1.17, top_woken 0.020002, top_before 1.17, top_after 1.1668, boost_start 1.0799, boost_end 1.0799, boost_tracked1 0.97394, boost_tracked2 1.0286, boost_tracked3 0.9749, boost_tracked4 0.96849, boost_tracked5 0.96849, boost_tracked6 0.96848, boost_tracked7 0.96848, edge_fast 2.3501e-06, edge_row 2.4101e-06, edge_slow 2.4701e-06, held_reference 1.1851, held_fast 1.1849, held_row 1.185, held_slow 1.185, powerup_boost_v 0.18545
   * - sampler
     - ss_cold_high
     - top_settled 1.17, top_woken 0.02, top_before 1.17, top_after 1.167, boost_start 1.32, boost_end 1.32, boost_tracked1 1.21, boost_tracked2 1.2646, boost_tracked3 1.2127, boost_tracked4 1.2078, boost_tracked5 1.2078, boost_tracked6 1.2078, boost_tracked7 1.2078, edge_fast 2.3501e-06, edge_row 2.4101e-06, edge_slow 2.4701e-06, held_reference 1.1853, held_fast 1.1853, held_row 1.1853, held_slow 1.1853, powerup_boost_v 0.27367
   * - sampler
     - ss_passives_best
     - top_settled 1.17, top_woken 0.02, top_before 1.17, top_after 1.1669, boost_start 1.08, boost_end 1.08, boost_tracked1 0.98046, boost_tracked2 1.0367, boost_tracked3 0.98373, boost_tracked4 0.97807, boost_tracked5 0.97815, boost_tracked6 0.97805, boost_tracked7 0.97805, edge_fast 2.3501e-06, edge_row 2.4101e-06, edge_slow 2.4701e-06, held_reference 1.1851, held_fast 1.1851, held_row 1.1851, held_slow 1.1851, powerup_boost_v 0.15291
   * - sampler
     - ff_passives_worst
     - top_settled 1.17, top_woken 0.020005, top_before 1.17, top_after 1.1669, boost_start 1.3199, boost_end 1.3199, boost_tracked1 1.2064, boost_tracked2 1.2599, boost_tracked3 1.2075, boost_tracked4 1.2015, boost_tracked5 1.2015, boost_tracked6 1.2015, boost_tracked7 1.2015, edge_fast 2.3501e-06, edge_row 2.4101e-06, edge_slow 2.4701e-06, held_reference 1.1852, held_fast 1.1851, held_row 1.1851, held_slow 1.1851, powerup_boost_v 0.21806
   * - startup
     - ss
     - pd_ua 0.00018721, start_ua 2.2952, settle_ns 53.983
   * - startup
     - ff_hot_low
     - pd_ua 0.17881, start_ua 4.0809, settle_ns 37.224
   * - startup
     - ss_cold_high
     - pd_ua 0.00022089, start_ua 2.2952, settle_ns 54.021
   * - startup
     - ss_passives_best
     - pd_ua 0.00018542, start_ua 2.8503, settle_ns 54.217
   * - startup
     - ff_passives_worst
     - pd_ua 0.14955, start_ua 3.2748, settle_ns 37.757

Rows over those corners, as signoff printed them:

- sampler, sampler_ron: met on the schematic: 136.4315 ohm (at most 300) at ff_hot_low; 5 values from 79.729 to 136.43
- sampler, sampler_hold: met on the schematic: 0.01205333 LSB (at most 0.1) at ff_hot_low; 5 values from 0.00010667 to 0.012053
- sampler, sampler_powerup: met on the schematic: 0.00128 LSB (at most 0.1) at ss_passives_best; 5 values from 0 to 0.00128
- sampler, sampler_powerup_first: missed on the schematic: 84.71964 LSB (at most 0.1) at ss; 5 values from 4.9267 to 84.72, 5 outside
- sampler, sampler_stress_bulk: met on the schematic: 1.414809 V (at most 1.6) at ss_cold_high; 5 values from 1.2119 to 1.4148
- startup, bias_settle: met on the schematic: 54.2168 ns (at most 300) at ss_passives_best; 5 values from 37.224 to 54.217
- startup, bias_start: met on the schematic: 2.29522 uA (at least 1) at ss; 5 values from 2.2952 to 4.0809
- startup, wake_bias_settle: met on the schematic: 54.2168 ns (at most 150) at ss_passives_best; 5 values from 37.224 to 54.217
- startup, core_pd_current: met on the schematic: 0.178807 uA (at most 1) at ff_hot_low; 5 values from 0.00018542 to 0.17881
