Departures from the plan
========================

The first circuit follows the plan's blocks, ports and budgets, with the departures below.
Each was made for a reason found in simulation of the schematic.

- **Sampler gate driver.** The plan's bootstrapped switch is the classic one with a
  protected pull-down. Its protection device sees vin plus a threshold at rest and up to
  vin plus vdd while switching, so the gate is driven instead by a small latch supplied
  from the boost capacitor. A capacitive kick turns it off and a set path turns it on
  while the capacitor still sits at ground. No device in the sampler then sees more than
  the capacitor's voltage at rest.
- **Comparator latch.** The first-stage drains rise from vss and, at the lowest common
  mode, leave the pair's saturation near 0.45 V. PMOS latch inputs on those drains release
  the latch late with little first-stage gain left, so the latch takes NMOS inputs in
  series with the cross-coupled NMOS, with a clocked footer. Both outputs are low in reset.
- **Bias domain.** The constant-gm reference runs wholly from vref, beside the first stage
  that it feeds, so the vdd port of tolsar_bias is unused.
- **Tail current.** The tail mirrors 8 times a 3 uA reference (about 24 uA at tt), and
  each first-stage drain carries a 14 fF integration capacitor, which set the noise.
- **Logic.** 55 cells, 28 of them flops. The bit cycles are two flops each, clocked by
  the comparator's outputs, so no reset is needed to make progress from any state.
