Design review
=============

Each finding against the plan is stated as the case that fails, with the fix that the
design carries and the run or test that shows it. R1 to R8 came from the review of the
plan before any circuit was drawn, C1 to C3 from a second reading of the plan. Figures
come from the runs named in the README. The convert and sine decks do not yet run to
their end in ngspice (Design failures, Whole converter), so the cases that they cover
are built into those decks but not yet shown by a completed run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - At the slow corner (1.08 V, -40 C) a PMOS pair running from vdd has no headroom at
       0.6 V common mode once the tail takes its drop, so the mid-scale MSB decision takes
       tens of ns and the conversion overruns its period.
     - serious
     - The first stage runs from vref (1.2 V at every corner), with long-channel PMOS inputs
       whose n-well sits on their common source, a tail mirror with a static gate and a
       series clock switch. The MSB decision has 20 ns and the conversion 75 ns.
     - convert at ss (dc_error, codes 121 and 134 next to mid-scale); row msb_decision on
       the decision bench at every corner; noise and offset at 0.6 V common mode
   * - R2
     - After pd falls, a first sample taken on a settling bias holds its bit cycles, and the
       next rising clk edge lands inside that conversion, so the first code is corrupted or
       the pairing of inputs and codes shifts.
     - serious
     - No sample before ready. The release of pd is synchronised to a falling clk edge, the
       first sample is armed on the first rising edge after ready, edges during a conversion
       are ignored, and codes are paired with edges by eoc.
     - convert (wake_error, wake_time); logic testbench with pd released at eight phases
   * - R3
     - At the fast corner and 125 C a floating boost capacitor leaks during a long power-down
       while the input moves from code 253 to code 2, so the switch never closes and the first
       code stays near 253.
     - serious
     - In power-down the sampler is open with its boost capacitors on their charge phase, and
       tracking starts at the synchronised release.
     - convert holds code 253 during pd and moves to code 2 as pd falls (wake_error); sampler
       bench prints the boost capacitor droop over 2 us of power-down
   * - R4
     - A pair sized for 1.5 mV offset sigma puts 15 to 75 fF of gate on each top plate, so the
       dummy capacitor would have to be negative and codes 2 and 253 read about 2 LSB off.
     - serious
     - No absolute-offset target. The pair has about 1 um2 of gate, sized for offset shift and
       noise, and Cu is 40 fF with the top-plate parasitic below Cu/1.2.
     - convert (dc_error at codes 2 and 253, every corner)
   * - R5
     - A model that takes the array gain from capacitor values misses the MOS part of the
       top-plate parasitic, so its codes at the ends differ from the transistors' by 0.8 to 3 LSB.
     - moderate
     - The model will take the per-bit top-plate steps from a transistor run at each corner.
     - agree (model_agreement); not built yet, listed in signoff/pending
   * - R6
     - The sine bench at typical takes about 33 conversions of CPU time and reaches a deck's
       default 30-minute limit, setting CI's critical path.
     - moderate
     - sine has 60 minutes and starts first, and the logic stays under 60 cells.
     - CI run time and each bench's CPU time in the README
   * - R7
     - At code 253 and the slow corner the open switch's input terminal stays at 1.19 V while
       its gate is at 0 V and the top plate falls to 0 V, so a rule of no terminal pair above
       vdd fails for any design.
     - moderate
     - The stress limit is 1.32 V between gate, source and drain, with the switch's gate to
       substrate exempt while its channel is on.
     - convert prints stress_v, held by the project row stress
   * - R8
     - pd released inside a flop's reset-recovery window lets the sampler and the SAR start
       disagree, and a fixed wake delay covering the slow corner would need about 250 delay
       cells.
     - moderate
     - pd is released through a flop on the falling clk edge, and ready is counted in clk
       periods, never taken from a delay line.
     - logic testbench, pd at eight phases of clk
   * - C1
     - A bias that settles in 200 ns meets the 300 ns row but not the 150 ns that pd falling
       just before a falling clk edge leaves. A bench that drops pd just after a falling edge
       hides this and also reads the wake time up to 100 ns low.
     - serious
     - convert drops pd 2 ns before a falling clk edge at every corner and adds one clk period
       to the measured wake time. The project row wake_bias_settle holds settle_ns to 150 ns.
     - convert (wake_error, wake_time); row wake_bias_settle on the startup bench
   * - C2
     - With the supply ramping while pd is low, the flops start in any state, for example a
       pending conversion with no valid bit position, and a sequencer that waits for its eighth
       decision could wait forever while every later clk edge is ignored.
     - serious
     - The bit cycles need no reset to make progress: while busy, the first undecided cycle
       always takes the next comparator edge, so any state ends within eight decisions and the
       normal sequence resumes. No change of the ignore rule was needed.
     - logic testbench, random flop states with pd low
   * - C3
     - DC inputs in ascending order step by about 17 LSB, so incomplete tracking after a late
       conversion leaves only a fraction of an LSB, while a step from code 2 to 253 would be
       off by several LSB.
     - moderate
     - The 16 inputs of convert alternate between the ends of the range (2, 253, 19, 236 and on)
       at every corner, and each new input is applied 1 ns after the sampling edge, so its
       tracking time is what the conversion leaves.
     - convert (dc_error)
