Departures from the plan
========================

The circuit follows the plan's blocks, ports and budgets, with the departures below.
Each was made for a reason found in simulation of the schematic or in a review.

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
  that it feeds, so the vdd port of tolsar_bias is unused. It hands each comparator a
  current, through a leg of its own (ibias, and ishare for a second channel's
  comparator), into a diode beside that comparator's tail, rather than a gate voltage,
  and it stops only when pd and pdshare are both high.
- **Tail current.** The tail is six times the comparator's local diode, which takes the
  bias's leg of about 3 uA at tt, and it is 1 um long so that its current holds with
  0.1 V across it at 0.6 V common mode. It has no clock switch. In reset its current
  runs through the pair into the drain resets, so the pair's channel stays in place when
  the comparator starts, and the start no longer kicks the lower top plate. pd still
  stops it.
- **Integration capacitors.** Each first-stage drain carries a 2 by 2 um cap_cmim that
  returns to the other side's input instead of ground. A top plate is as good as ground
  for the integration, and a rising drain then lifts the opposite top plate about as much
  as it lifts its own through the input device's gate-drain capacitance.
- **Logic.** 50 cells and 700 MOS: two wake flops, a busy flop, eight step flops clocked a
  delay cell after each decision, eight data latches that are also dout, five delay cells
  and single gates. The latch enables, the plate gates and the clk-to-track path are kit
  cells written into the RTL, so that each is one gate with no hazard and the MOS count
  does not depend on how synthesis maps them.
- **Positive plate drivers.** The data latches hold the code between conversions, so a
  positive plate must not follow its latch alone. Its driver in the array is a NAND of the
  latch and the bit's step flop, in the vref domain, with series pull-downs twice as wide
  as a plain driver's. The negative plates keep plain inverter drivers fed by a NOR in the
  logic. The logic therefore has a decided[6:0] port in place of dac_p[6:0], and dout7 to
  dout1 also reach the array.
- **dout loading.** dout7 to dout1 drive the positive plate drivers as well as the pins, so
  the datasheet load of 20 fF a pin is part of their timing.
- **Comparator output stage.** Each output is a NOR of its latch node and a high-threshold
  sense of the other latch node, so that only one output can rise. Decisions are 0.35 to
  0.5 ns slower than with plain inverters.
- **Sampler well.** The NMOS of the floating domain sit in one isolated p-well (the kit's
  isolbox) tied to the boost capacitor's bottom plate, so no device sees more than the
  capacitor's voltage to its bulk.
- **Noise deck solver.** Every simulation takes the configuration's options, which include
  KLU. ngspice has no noise analysis under KLU, so the noise deck alone selects the sparse
  solver in a line of its own. It sets no tolerance.
- **No dummy capacitor.** The array has no unswitched dummy. Once the comparator's pair
  conducts at all times and the samplers' coupling capacitors sit on the top plates, the
  top-plate parasitic alone is about one unit. The MSB step is 0.5996, 0.5999 and
  0.5991 V at tt, ss and ff against the ideal 0.6 V (the model's block runs).
