Design review
=============

Each finding is stated as the case that fails, with the fix that the design carries
and the run or test that shows it. R1 to R8 came from the review of the plan before any
circuit was drawn, C1 to C3 from a second reading of the plan, D1 to D9 from the review
of the first circuit, E1 to E3 from the review of the changed plan, L1 to L6 from the
review of the changed SAR control's structure, which a reviewer who had only the
specification, the plan and a description of the structure read before it was built,
and F1 to F9 from the review of the drawn converter. F4 and F6 to F8 are converter
repairs that are not built yet and stand in signoff/pending.
Figures come from the runs named in the README.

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
       whose n-well sits on their common source, and a tail mirror with a static gate (its
       series clock switch was later removed, see the departures). The MSB decision has 20 ns
       and the conversion 75 ns.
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
     - convert (wake_error, wake_time); logic bench (logic_bench) with pd released at nine phases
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
     - The model takes the per-bit top-plate steps of both sides from one transistor run of
       both samplers, the array and the core at each corner, with the plates switched as a
       conversion switches them, and the sampler's pedestal against input from the same run.
     - convert prints code_error_lsb for model_agreement on the 16 inputs of dc_error,
       codes 2 and 253 among them (0, 0 and 1 LSB at tt, ss and ff)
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
     - logic bench (logic_bench), pd at nine phases of clk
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
     - The step register fills with ones from busy, so any state reaches the last step within
       eight decisions, which ends the conversion, and while busy is clear every step flop is
       held clear. No change of the ignore rule was needed.
     - logic testbench, random flop and latch states with pd low and with pd high
   * - C3
     - DC inputs in ascending order step by about 17 LSB, so incomplete tracking after a late
       conversion leaves only a fraction of an LSB, while a step from code 2 to 253 would be
       off by several LSB.
     - moderate
     - The 16 inputs of convert alternate between the ends of the range (2, 253, 19, 236 and on)
       at every corner, and each new input is applied 1 ns after the sampling edge, so its
       tracking time is what the conversion leaves.
     - convert (dc_error)
   * - D1
     - For a small input both comparator outputs pass vdd/2 for about 100 ps, and the old
       logic clocked the high and the low flop of a bit from the two outputs separately, so
       both plates of a bit could switch (up to 64 LSB off).
     - serious
     - The comparator's output stage lets only one output rise: each output is a NOR of its
       latch node and a high-threshold sense of the other. The logic takes one decision event
       per rising edge of the OR of the outputs, and the bit's polarity is the one value held
       in its data latch, so one plate moves whatever the outputs do.
     - rows loser_share and small_decision (decision bench at +-1, 30, 100 and 300 uV at
       0.6 and 0.05 V common mode, every corner) and double_event_plates, double_event_code
       (the transistor logic with the second output 30 ps late at every decision, every
       corner); logic testbench
   * - D2
     - At ss the switch gate stayed high for 1.2 ns after track fell, so an input moved 1 ns
       after the clk edge leaked into the held sample, up to 8 LSB.
     - serious
     - The switch turns off hard at the edge: a wider bottom-plate discharge device (XMQ) and
       an early charge edge on the hold edge only. The path from clk to track is one kit gate
       pair with no flop in it.
     - project row sampler_hold (input stepping 1 ns after track falls, with 0.5 and 2 ns
       printed) on the sampler bench at every corner; convert keeps its input change 1 ns after
       the edge; input hold time in the README's ports table
   * - D3
     - The converter decks overrode the configuration's tolerances with their own option
       line and stopped in ngspice, and the sine deck's operating point failed on the bias's
       resistor branch, which floated in power-down.
     - serious
     - One set of tolerances in the configuration (gear, reltol 1e-4, KLU, a 1 Tohm shunt) and
       no option line in the converter decks. The noise deck alone selects the sparse solver,
       because KLU has no noise analysis. The open resistor branch is tied to vref in
       power-down.
     - convert runs to its end at every corner and sine at tt in CI
   * - D4
     - The old logic's 1104 MOS made 96% of every whole-converter step, so convert took about
       30 CPU minutes a corner and sine about 65.
     - serious
     - The SAR control is 50 cells and 700 MOS, which the netlist writer counts and holds.
     - mos printed by make logic; the CPU table in the README
   * - D5
     - Powered up with pd low and track high, the boost capacitor reached only 0.40 V at ss
       and the first sample was 17.7 LSB off.
     - moderate
     - The boost capacitor charges after any power-up, whatever the logic's state.
     - project rows sampler_powerup (met: one hold after the ramp recovers the boost) and
       sampler_powerup_first (unmet: the first sample, with no hold before it, is out of reach
       inside the sampler after three attempts, Design failures, Sampler); the datasheet asks
       for pd high while the supplies ramp
   * - D6
     - The stress row could not tell a boost overstress from edge overshoot, and the boosted
       NMOS saw drain to bulk up to vin plus vdd against the kit's 1.6 V rating.
     - moderate
     - The stress row stays. The NMOS of the floating domain sit in an isolated p-well tied to
       the boost capacitor's bottom plate, and a second figure holds every device pair of the
       sampler, bulk included, to 1.6 V.
     - rows stress (convert; unmet at ff, Design failures, Sampler), stress_bulk (convert)
       and sampler_stress_bulk (sampler bench)
   * - D7
     - Before the MSB switched, the held sample was pushed outward by 0.3 to 0.5 LSB.
     - moderate
     - The comparator now starts a delay cell after the sampling edge, once the switch is off,
       and the switch turns off hard (D2). With both, the outward push is gone: the held
       sample is pulled inward by 0.02 to 0.21 LSB in proportion to the input, an attenuation
       of about 0.15% at the sampling instant, at every corner. Which of the two changes
       removed the push was not isolated. With the core drawn the inward pull reached 0.33
       LSB at ff. Its part at the hold edge, the switch's bulk and gate falling by the input,
       is now cancelled by a 7.5 fF capacitor from each sampler's boost capacitor to the
       other side's top plate, and the held error is 0.144, 0.119 and 0.173 LSB at tt, ss and
       ff.
     - project row held_error (convert, every corner)
   * - D8
     - The MSB settled to 0.1 LSB 2.2 ns after its driver input at ss, while the delay before
       the next comparison was about 0.9 ns.
     - moderate
     - The next comparison starts three delay cells after the comparator's outputs return to
       0, which itself is three delay cells after the decision, so the array has about five
       delay cells from the plate switch.
     - project rows array_residue (convert, every corner) and array_settle (array bench)
   * - D9
     - eoc rose one gate after dout changed; the noise deck silently reused a stale window
       when its latch measure failed; the measurements inside the decks had no known-answer
       tests.
     - moderate
     - eoc rises a delay cell and a flop reset after the last dout change. Every deck
       measure that another line uses withholds its figure when it fails. Each deck
       measurement has a known-answer deck under tests/decks.
     - eoc_setup_ns printed by convert; logic testbench (setup and hold at least 0.3 ns at
       three Liberty corners); tests/core_decks.test and tests/sampler_decks.test
   * - E1
     - A logic budget of 450 MOS cannot hold a sound control.
     - serious
     - 700 MOS with the structure of L1 to L6.
     - mos printed by make logic
   * - E2
     - The plan's CPU table did not add up, and a separate agreement bench could not rerun the
       converter within its time.
     - serious
     - Agreement is judged in the convert bench itself, which runs the model's block
       simulations and the model on the inputs of its own transistor run; budgets of 20 CPU
       minutes for convert (25 with the model), 40 for sine and 180 for make test.
     - CPU table in the README, which also says where the budget is missed
   * - E3
     - At ss, -40 C and 1.32 V the delay cells are faster while the array is not, and a
       sampler turn-off through a flop adds its clock-to-output delay.
     - moderate
     - The delay after each decision counts from the delayed decision that clocks the step
       flops, and the sampler turns off through two gates from clk.
     - array_residue and bit_cycle rows; crossings run at ss_cold_high
   * - L1
     - The data latches that drive the positive plates kept the last code through tracking,
       so the next sample was taken with those plates at ground (about 64 LSB for a set MSB).
     - serious
     - The positive plate's driver in the array is a NAND of the data latch and the bit's
       step flop, which clears at the end of every conversion.
     - convert (dc_error); logic testbench, codes over many inputs
   * - L2
     - The next bit's latch opens during the reset half of every decision and takes the old
       decision, which moved that bit's plate early.
     - serious
     - Fixed by L1's gating; the step flops are also clocked a delay cell after the
       decision, so a stale value has left the latch before its plate can follow it.
     - array_residue row; logic testbench
   * - L3
     - A comparison in which the comparator never decides stalls the converter until pd.
     - moderate
     - No fix. The comparator decides within its slot even for 1 uV (row small_decision at
       every corner), and a watchdog flop would cost 34 of the 700 MOS.
     - logic testbench, a comparator that never decides, recovered by pd
   * - L4
     - Clearing the data latches at the start of a conversion left dout only a few hundred
       ps of hold after eoc fell.
     - minor
     - The data latches are not cleared at the start, so dout holds until the first
       decision of the next conversion; dout is specified valid only while eoc is high.
     - logic testbench, dout hold after eoc falls
   * - L5
     - comp_p drives the eight data latches and comp_n one gate, so the outputs are loaded
       unequally.
     - minor
     - A 3.5 um by 3.5 um cap_cmim on comp_n matches the latches' input capacitance.
     - decision and convert benches through the top level
   * - L6
     - The conversion at the plan's slowest comparator (18 ns MSB, 4 ns later) comes close to
       75 ns, and the settling delay counts from the comparator's outputs, not from the
       captured decision.
     - minor
     - The step flops are clocked by the delayed decision and the settling chain follows
       them, so the array's time counts from the capture.
     - project rows bit_cycle and conversion_time (convert, every corner)
   * - F1
     - The offset shift passed only on its seed: 48 further samples at ff gave 4.81 mV, with
       a mean of the signed shift of 1.4 mV and a sigma of 1.5 mV. The first stage's
       current halved between 0.1 and 0.6 V common mode (F2), and the drawn wiring coupled
       unequally (F3).
     - serious
     - A first stage whose current is set by its bias at every common mode (F2) and a
       hand-placed, mirrored drawing (F3). With no mismatch the schematic's offset is zero
       within the 12 uV search step.
     - rows offset_cm600 and offset_cm100 (no mismatch, 0.3 mV), offset_shift (worst of 16)
       and offset_shift_spread (mean plus and minus three sigma of 30 samples) on the
       offset bench at every corner, each 30-sample run repeated with a second seed
   * - F2
     - At 0.6 V common mode the first stage's tail sat in deep triode (common source 29 mV
       below vref at ss), the current from vref at 0.6 V was 20 against 48 uA at 0.05 V,
       and the MSB decision at 0.75 V took 29.5 ns at ss.
     - serious
     - A wide input pair near weak inversion (8/0.25 um a side) on a wide 1 um long tail,
       six times a local diode, so the tail keeps its saturation at 0.6 V and its current
       barely moves with its drain voltage. A 0.5 um tail left the current ratio at 0.874
       at ss. The datasheet states the common-mode range that the decision bench shows.
     - rows cm_current (first-stage current at 0.6 V over 0.1 V, within 15%) and
       msb_decision_cm700 (1 mV at 0.7 V within 18 ns) on the decision bench at every corner
   * - F3
     - The core was drawn like a routed digital block: 6,263 um2, 18 to 25 fF on each inner
       node, the nets of each pair side by side and clk coupling 1.80 fF into latchn
       against 1.01 fF into latchp. The wiring forced the 24 times tail.
     - serious
     - The core is drawn by hand placement: matched rows of abutted devices, common-centroid
       quads with dummies, mirrored sides, short local wiring with vss shields between the
       nets of a pair, clk and reset fed from the centre line. The tail is six times a
       3 uA leg instead of 24 times the reference.
     - wiring bench on the extracted core (rows inner_wiring, 5 fF, and pair_wiring, 2%),
       area printed as tolsar_core.area_um2, stretch row power_compact (120 uW at tt)
   * - F4
     - A clock stopped low drains the boost capacitors through the floating domain's
       leakage, about 0.12 V/us at ff, 125 C, 1.08 V.
     - serious
     - Not built yet.
     - listed in signoff/pending
   * - F5
     - vbp could not be shared with a second channel: it moved by 66 mV while the
       comparator clocked, and one channel's pd pulled it to vref for both.
     - serious
     - The bias sinks a copy of its reference current for each channel (ibias, and ishare for
       a second channel), each comparator takes its own through a local diode decoupled to
       vref beside its tail and has its own pd, and the bias stops only when pd and
       pdshare are both high.
     - share bench at every corner: rows share_time (5%), share_offset (0.1 mV) and
       share_decides
   * - F6
     - Code-centre inputs hide up to half an LSB of DC error, and the model's agreement
       cannot be read finer than a code.
     - moderate
     - Not built yet.
     - listed in signoff/pending
   * - F7
     - dout7 to dout1 drive the pins and the positive plates alike.
     - moderate
     - Not built yet.
     - listed in signoff/pending
   * - F8
     - The reference load is not stated.
     - moderate
     - Not built yet.
     - listed in signoff/pending
   * - F9
     - The extracted core has no capacitance from the input pair's n-well to the substrate.
     - moderate
     - Magic's extraction rules for this kit hold no well capacitance. The simulated core
       is its extraction with the well's junction added as one capacitor on common, sized
       from the drawn well and the kit's isolbox junction data at 0.5 V (scripts/well.tcl).
     - make extracted; every bench on the extracted core; a 'tool:' row in signoff/pending
