Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and the fix
that the design now carries. The entries under Core layout were seen on the core's
extracted layout, all others in schematic simulations.

Sampler
-------

- **Protection device over-stressed.** The classic bootstrapped pull-down path with a
  protection NMOS put vin plus a threshold across that device at rest and up to vin plus
  vdd while switching, and the same across the PMOS between capacitor and gate. The gate
  is now driven by a small latch supplied from the boost capacitor itself, so none of its
  devices sees more than the capacitor's voltage.
- **Latch found on at the operating point.** With track low the latch could settle on,
  keeping the switch closed and the capacitor uncharged. A force-off device (XMF) now
  resets it whenever the switch has been off for a while, after power-up too.
- **Kick absorbed.** A kick capacitor into a strongly held node only lifted the whole
  floating domain, and one on the gate itself was absorbed by the gate driver. The kick
  now goes into a lightly loaded latch node with weak keepers, and the bottom-plate pull-down
  stays on during the set.
- **Cascoded pull-down.** A cascode to ground pulled the latch 0.3 to 0.5 V below the
  capacitor's bottom plate. It was removed.
- **Gate charge lifted the floating domain.** Dumping the gate charge into the floating
  bottom plate raised it by 0.47 V and put 1.46 to 1.64 V across the charge devices. A
  290 fF anchor capacitor (XCA) from the bottom plate to vss holds it.
- **Weak turn-on at ss and -40 C.** The set path lost against the latch's NMOS keeper.
  XMPS and XMPT were widened and the keeper XMNA weakened.
- **Overshoot of delay inverters.** Long-channel delay inverters overshot by 0.15 to
  0.25 V through input feedthrough. A small inverter into a 20 fF capacitor replaced them.
- **Input disturbed at the sampling edge.** The bottom-plate pull-down came too early and
  kicked vin. The charge signal now lags the gate on both edges.
- **On-resistance at ss.** The kick capacitor's share of the boost charge raised the
  on-resistance to 271 ohm. The boost capacitor grew to 24 um by 24 um (860 fF).
- **Switch width.** 8 um put about 8 fF on the top plate and 6 um gave 252 ohm at ss,
  so the switch is 7 um wide.
- **Slow hold at ss.** The switch gate stayed high for 1.2 ns after track fell, so an input
  moved 1 ns after the edge leaked into the held sample (up to 8 LSB). XMQ went from 1 to
  8 um, XMN5 from 0.3 to 2 um and XMN2 from 2 to 4 um. Turn-off is now 384, 238 and 170 ps
  at ss, tt and ff.
- **Latch dropout at tracking start.** With the faster hold edge the bottom plate rose
  faster than the weak keeper XMPA could hold the latch against XCK, and the boost fell to
  0.75 V at tt. XMIN is now 0.5 um and XMPA 0.5/0.13 um, and the sampler bench prints the
  boost while tracking.
- **Drain to bulk above the kit's rating.** The floating domain's NMOS saw up to 2.37 V
  between drain and bulk at ff. They now sit in an isolated p-well tied to the bottom
  plate, which brings every bulk pair under the gate, source and drain maximum.
- **Boost leak while tracking at ff, 125 C, 1.08 V.** In the isolated well the floating NMOS
  lost their reverse body bias and the boost leaks about 0.12 V/us while the switch tracks.
  The on-resistance probe, which tracked for 10.7 us, opened at 4.3 us. The probe now
  tracks for 36 ns. Tracking longer than about 1 us loses the boost, which matters only if
  the clock stops while pd is low.
- **First sample after a power-up with track high.** With pd low the flops can wake with
  track high, and while the switch is on the boost cannot exceed vdd - vin, so the first
  sample is off (84.7, 45.7 and 4.2 LSB at ss, tt and ff). Three attempts failed: XMPC's
  gate from release (the boost while tracking dropped to 0.66 to 0.72 V), an extra PMOS
  from vdd to the boost top plate (the boost collapsed to 0.49 to 0.69 V), and a slow XMP5
  as a power-on hold (it follows the 10 us ramp and broke normal sampling). One hold
  recovers it, so every later sample is right. Holding pd high during power-up avoids it.
- **Slow settling of the floating domain after a power-up with pd high.** At ss, 1.08 V,
  -40 C with best-case passives (a crossing corner), the floating domain's latch sat
  undecided for about 85 ns after the 10 ns supply ramp, with the switch gate near 0.57 V
  and the boost top plate charging slowly, before it flipped and the gate fell to 3 mV.
  In convert runs with the blocks' supplies metered, ngspice stopped there at 94.7 ns,
  just after the flip, with 'timestep too small' on the isolated well's diode; without
  the meters it ran to its end. At ss, 1.32 V, -40 C it stopped at 14.5 ns on the same
  diode until vdd was given a breakpoint every nanosecond through 30 ns (benches/
  converter.inc); every crossing now runs to its end (doc/crossings.rst). The same
  power-up settling stands behind the first sample after a power-up; a defined power-up
  state of that latch is left for the sampler's repairs (sampler_powerup_first and
  review_f4 in signoff/pending).
- **Stress at ff.** Control-node overshoot of 1 to 50 mV on the vdd-domain inverters reads
  1.372 V against the 1.32 V row. A wider XMN2 with 20 fF on release gave 1.369 V and broke
  the 0.5 ns hold case, and the first inverter alone overshoots to 1.332 V from a 150 ps
  track edge, so the row stays unmet.

- **Held difference attenuated at the hold edge.** The held sample at the MSB decision was
  pulled toward mid-scale in proportion to the input, by 0.30 LSB at the ends of the range
  at tt and 0.33 at ff (convert, extracted core). A block run of both samplers, the array
  and the core with the comparator held in reset showed 0.14 LSB of it at the ends before
  the comparator started, 0.11% of the input: at the hold edge the switch's bulk and gate
  fall by the input, and their coupling into the held top plate sets a pedestal that
  follows the input. A 7.5 fF cap_cmim from each sampler's boost capacitor bottom plate to
  the other side's top plate cancels it (0.015 LSB left at the ends), and held_error fell
  to 0.145 at tt and 0.173 at ff (convert runs of the change, tolerances before chgtol).

Comparator and bias
-------------------

- **Noise and offset shift too high.** A 2/0.5 um pair at 16 times a 6 uA reference ran
  in strong inversion: 0.94 mV of noise at the fast corner and 0.1 V common mode, and
  1.1 mV rms of offset shift. The pair is now 3/0.35 um at 8 times a 3 uA reference, with
  14 fF cap_cmim integration capacitors on the first-stage drains.
- **Latch input area did not lower noise.** The latch inputs are off during integration
  and add only depletion capacitance, so the integration capacitors went onto the drains.
- **Cross-coupled pair set the offset shift.** Minimum-length 1/0.13 um NMOS gave 0.68 of
  0.8 mV rms. They are now 2/0.26 um.
- **Slow late decisions.** 2/1 um latch inputs took 3.3 ns at ss. They are now 4/0.5 um.
- **Tail reservoir kicked the drains.** A charge reservoir on the tail node, tried for
  speed, disturbed the drains before integration (noise 0.99 mV, shift 3.4 mV, wrong
  decisions at ff). It was dropped.
- **PMOS latch inputs released late.** With the drains driving PMOS devices in the latch,
  the latch fired on its own at 0.05 V common mode with small devices and gave 3.1 to 3.4 mV
  worst offset shift with large ones. At low common mode the drains pass only about 0.45 V
  while the pair is saturated, so PMOS inputs release the latch with little first-stage gain
  left. NMOS latch inputs release it near their threshold, and the shift fell to 0.3 mV rms.
- **Power-down leakage.** The wide beta-multiplier NMOS leaked 1.7 uA at ff and 125 C from
  vref through the vbp pull-up, and the latch inputs leaked 0.5 uA in reset. An enable NMOS
  now opens the resistor branch and a clocked footer cuts the latch path.
- **Slow bias settling.** vbp settled in 130 to 144 ns. Shorter tail and reference devices
  (L = 0.5 um), a smaller decoupling device and a resized start-up brought it to 58 ns at ss.
- **Slow output reset.** 0.8 to 1.05 ns at ss with small reset devices. Now 0.47 ns.
- **Start-up pull-up current.** At L = 10 um it drew 0.6 uA. It is now 40 um long.
- **Start-up from leakage.** Without its start device the beta multiplier still starts from
  leakage, in about 1.7 us at tt and 76 ns at ff, and always during a supply ramp. The startup
  bench therefore reads the start current 300 ns after pd release.
- **Both comparator outputs rising.** For a small input both latch nodes dip together to
  0.45 to 0.7 V, under the output inverters' trip point, and the losing output peaked at
  0.84 of vdd at tt and 0.92 at ff for 1 uV. The outputs are now NORs of one latch node and
  a high-threshold sense of the other. With the first sizing the sense and the NOR tripped
  at nearly the same level and the loser still reached 0.14 of vdd at ff; a wider NOR NMOS
  and a stronger sense PMOS separate them (0.58 against 0.53 V at ss). The worst losing
  peak is now 0.024 of vdd.
- **Long sense NMOS.** A 0.15/1 um sense NMOS discharged slowly and cost 0.5 ns; a
  minimum-length one fixed it.
- **Tie to vss restored the leakage.** Tying the open resistor branch to vss in power-down
  let the wide device leak 1.2 uA at ff; the tie goes to vref.
- **Unguarded offset search.** An offset outside the bisection range would have read as no
  shift. The range is now +-50 mV and a result at its edge prints no figure.

SAR control
-----------

- **Comparator pulse swallowed by the delay line.** The first version stopped comp_clk on
  valid directly, with three delay cells on valid. On transistors the comparator's output
  pulse lasted about 0.4 ns, which delay cells filter, and comp_clk glitched. The clock now
  falls and rises only through the delayed valid, so the pulse outlives the line.
- **76 cells.** read_slang flattened the hierarchy and the flop mapper chose Q-only flops
  plus inverters. A flop module with the ports of sg13g2_dfrbp_1 was kept and retyped, so
  Q_N came free and the first logic was 55 cells.
- **1104 MOS.** The 28 flops of the first logic held 952 of its 1104 MOS and made 96% of
  every whole-converter step. The control was rebuilt as eight step flops and eight data
  latches that also hold dout (700 MOS).
- **Synthesis chose by area, not by transistors.** ABC built the latch enables from and3
  cells (8 MOS) where a nor3 on the flops' Q_N (6 MOS) serves, and put 702 MOS where 698
  were planned. The enables, the plate gates and the gates on the clk-to-track path are
  now kit cells in the RTL, which also keeps each of them one gate with no hazard.
- **Two ports on one net.** With the data latches driving the positive plates directly,
  dout and dac_p were the same nets and the SPICE netlist cannot alias two ports. The
  positive plate's driver now takes dout and the bit's step flop itself (next entry).
- **Positive plates held through tracking.** Found in the structure's review before it was
  built: data latches that drove the plates directly kept the last code through tracking,
  and the next bit's latch took the old decision during the comparator's reset. Each
  positive plate's driver in the array is now a NAND of its data latch and its step flop,
  and the step flops are clocked a delay cell after the decision.

- **Stock flow.** Protecting every kit cell of the RTL stopped global placement (RSZ-3006,
  no buffer in front of a protected load), so only the delay cells are protected. The tree
  builder stopped on a protected delay cell (ODB-0370), so they are released while the tree
  is built and protected again after it. The tree builder follows a clock through one gate
  only and left decide with 9 loads against the kit's fanout limit of 8, so clk, valid_n
  and decide are named as roots. Latency balancing put 11 buffers in front of the latch
  enables and undid the delay after a decision, so no insertion delay is balanced.
- **Routed loop slower than the netlist.** The flow's clock trees put two buffer levels on
  valid_n and on decide. With them comp_clk falls 2.59 ns after a decision at the slow
  corner against 2.18 ns in the synthesised netlist, and rises 3.00 ns after valid falls
  against 2.57 ns, about 0.85 ns more a bit cycle (flow bench). The transistor runs use the
  synthesised netlist, so the bit_cycle figure does not carry this.

Whole converter
---------------

- **Tolerances overridden by the decks.** The converter decks' own option line (reltol
  1e-3, vntol 1e-3) came after the configuration's and replaced it, and the loose
  truncation tolerance let a step cross a comparator regeneration, where PSP's Newton
  steps produced NaN. The decks now carry no option line and every bench runs with gear,
  reltol 1e-4, KLU and a 1 Tohm shunt, with which convert runs to its end at tt, ss and ff.
- **Operating point without KLU.** With the sparse solver the convert deck's operating
  point failed (singular matrix) on the bias's resistor branch, which floated in
  power-down. KLU passed it, and the branch is now tied to vref in power-down.
- **KLU has no noise analysis.** ngspice stops .noise under KLU, and an `option sparse`
  in the control section comes too late, after the circuit is parsed. The noise deck
  alone selects the sparse solver in a line of its own.
- **CPU time.** A conversion costs about 2400 time points (30% of them rejected) of about
  3.9 Newton iterations, at 9.6 ms an iteration for about 830 MOS, so about 95 CPU seconds.
  trtol 10 saved 5%, and bypass and maxord 3 changed nothing, so none was taken. See the
  README's CPU table.
- **Charge tolerance.** The time step is set by truncation error (29,400 of 32,600
  accepted points fall in the first 42 ns of a conversion, at 13 to 20 ps), and the
  rejected points are truncation rejections. At reltol 1e-4 the charge floor is ten
  times tighter than at the default reltol, and the points per conversion fall about as
  chgtol to the power -0.5. At tt, chgtol 1e-13 cut them by three but stopped with
  "timestep too small" at 988.6 ns, in a comparator regeneration with both top plates
  near ground, and again at 2070 ns with vntol 1e-4 and abstol 1e-10 added. chgtol 3e-14
  ran to its end with 36% fewer points, about 20 CPU minutes, with every code exact. Run
  at ss and ff as well, it gave the same codes and figures within 0.001 LSB with about 37%
  fewer points, so the configuration took it, with a margin of about three to the
  stop. On the hand-placed core it stopped too, and every bench is back at chgtol 1e-14
  (Core redesign and hand placement).
  vntol 1e-4 with abstol 1e-10 saved about 6% of the iterations, and the maximum step,
  print step and output settings about 1%.
- **Residue at the fast corner.** The array's own MSB settles within 0.016 LSB 1.5 ns after
  its drive at ff (array bench), but the convert deck's residue, from each comparator start
  to its decision, reads up to 0.109 LSB at ff. The change is largest after the MSB for
  inputs near mid-scale, where one top plate ends near 0 V, and it runs on smoothly through
  the comparator start. It follows the comparator's reset and start, whose kick through the
  more strongly conducting input device decays slowly, and not the array's settling. The
  kick was removed later (Core layout, Comparator start kicked the lower top plate).

- **ngspice stopped within the first conversions.** With method=gear and reltol 1e-3,
  the convert and sine decks stopped with 'timestep too small, trouble with node vref'
  somewhere in the first one to four conversions, at a comparator regeneration or at the
  flops that the comparator clocks. The stop moved with every change of tolerance, step
  limit, shunt or gmin, and stayed when the array's and the comparator's cap_cmim were
  replaced by plain capacitors, when the reference decoupling was removed, and when the
  core or the array had a reference of its own. It went away with a voltage tolerance of
  1 mV (vntol), so the Newton iteration was oscillating below that level. The two
  whole-converter decks now set vntol=1e-3 with reltol=1e-3 and a 1 Tohm shunt on every
  node, which also gives the floating top plates a DC path for the operating point in
  power-down. The block benches keep the tighter default tolerances. This still stops
  within the first conversions at ss and ff, and at tt after seven conversions.
- **Next attempt.** A convert run at tt with the block benches' reltol of 1e-4, the 1 Tohm
  shunt, and the supplies ramped from zero with pd high in place of an operating point
  (uic) ran for 30 CPU minutes without stopping and was cut by the deck's 30-minute
  limit. Run by hand without that limit, the same deck ran to its end at tt (30 CPU
  minutes), and under an 80-minute limit at ss and ff. It costs about twice the CPU time
  of reltol 1e-3, so the deck's limit and CI's time have to be planned with it before the
  decks take it. Those runs showed two faults of their own:

  - The stress loop of the convert deck named the sampler nodes as $side.gate, which
    ngspice reads as a variable called side.gate, so every stress line failed. They are
    now written {$side}.gate.
  - At ss the codes at the ends of the range are pulled toward mid-scale by up to 8 LSB
    (code 2 read 10, 253 read 247, 19 read 24, 236 read 233), falling to zero near
    mid-scale, while tt is within 1 LSB and ff exact. The conversions take 42 ns at ss,
    so 58 ns of tracking remain. The cause is not found yet.
- **CPU time.** The 55 logic cells are 1114 of the converter's 1240 MOS, and every PSP
  evaluation costs about 10 us, so a step limit of 0.2 ns made one conversion cost
  minutes. The decks take a 5 ns step limit, and the idle phases cost little.
- **Sine deck stopped near its end.** With the supplies ramped but the inputs still full
  sine sources from the start, the sine deck at tt ran for 52 CPU minutes and stopped with
  'timestep too small, trouble with node vref' exactly at the sampling edge at 3.15 us,
  after 29 of its 32 conversions. With the inputs ramped up with the supplies as well, the
  same deck ran to its end in about 57 CPU minutes (48.46 dB). The deck had first failed its
  operating point with NaN in a sampler's isolated-well diode.
- **Convert stopped in the supply ramp at ss.** With the core extracted, convert at ss
  stopped at 3.27 ns with 'timestep too small' naming the isolated well's diode. At that
  point vdd is 0.35 V and the well diode is reverse biased by 0.29 V; in normal running the
  well sits at most 0.12 V above its ring, inside the model's range. The stop is numerical:
  a 2.8 ns trial step as the cold slow devices cross threshold diverges, and the shorter
  retries start from the diverged voltages. In perturbed ramps (a degree, 5 mV, the first
  step) it stopped in 6 of 12 cases, and as often with the ring on the boost capacitor's
  top or bottom plate, without the isolation device, or with the schematic core, while
  itl4 100 changed nothing. The vdd ramp now has a breakpoint every nanosecond, with which
  none of the 12 stopped, and at ff the figures agree with the plain ramp to four digits.
  The ring stays on vdd: on the top plate its substrate capacitance would take boost
  charge (on-resistance 124 to 129 ohm at ss) and vin plus vdd would stand across it.

Model and logic benches
-----------------------

- **Held samples wrong in the model's block run at ss.** The first block run of the model
  held samples up to 41 mV off at ss, and the model read 42.5 dB. The run tracked from
  power-up, and the boost capacitor charges slowly until the switch's gate is first pulled
  low, which takes a hold with the boost above about vdd/2 (the same cause as
  sampler_powerup_first). The block run now holds for 40 ns and makes two short track and
  hold rounds before the measured holds.
- **Tracking time constant read 1.8% low.** Linear interpolation between time points 0.5 ns
  apart flattened the exponential. The block run takes a 0.2 ns maximum step.
- **Comparator offset with floating inputs.** Read as in a conversion, with both inputs held
  on capacitors, the offset at 0.02 V common mode is -1.7, -1.4 and -2.7 mV at tt, ss and
  ff, against below 0.8 mV through 200 ohm sources. The model takes the floating figure.
- **Logic testbench.** The comparator's return to 0 was not passed to the logic, since a
  wire updated after the block that tested it, and no conversion ended. A check that the
  array must not move during a comparison fired after pd had risen mid-comparison, when the
  array is meant to reset, and now applies only with pd low. Unknown outputs were counted
  only when an output changed, so an output stuck unknown would have passed; they are now
  also counted at the 10 ns settling instant.

Core layout
-----------

The core is drawn by scripts/layout.tcl from the kit's Magic generators. Figures below
come from `signoff sim` runs of the decision, offset and startup benches on the extracted
core, as named.

- **Generator's gate metal too close.** For the 40 um long, 0.15 um wide pull-up the
  generator's gate bar and its poly-contact metal reach within 0.145 um of the contact
  metal, which KLayout's M1.b rejects. Single fingers now get no gate bar, the pull-up
  takes 90% poly-contact coverage, and the script's own gate extension keeps 0.18 um from
  every contact column.
- **Resistor not extracted.** Magic writes the rppd without its EXTBlock layer, so LVS
  found no resistor. The script adds the EXTBlock rectangle to the written GDS
  (scripts/gds.tcl).
- **Placement ignored.** A Tcl procedure named snap replaced Magic's own snap command,
  which the generators call, and devices landed away from the box. The procedure is now
  named on_grid, and the script refuses to run over cells left by an earlier run.
- **Slow and offset comparator from a plain channel router.** The first drawing routed
  every net on a track running from spines west of the rows. The extracted latch nodes
  carried 45 fF instead of the 1 fF estimate, with 26 fF from latchp to latchn, the MSB
  decision at ss took 10.3 ns instead of 4.9, and every decision went to outn (decision,
  ss). Rows are now mirror images about a centre line with the spines on it, and tracks
  are packed so that the two nets of a pair share a track or sit two tracks apart.
- **Systematic offset from unequal coupling.** With mirrored rows the totals matched
  within 1 fF, but the offset at 0.6 V common mode still read 3 to 7 mV (offset, tt, no
  mismatch). The causes were the interdigitated pairs, whose two nets reach different
  columns, clk running on one side only, and a crossing pair whose lower track had clk as
  its other neighbour. The input pair and the latch's input pair are now cross quads over
  two rows, nets used by both halves have a spine on each side, pair nets take the spine
  on their pins' side with a connector between the two, and a crossing pair keeps the
  tracks beyond it empty. The offset is now 0.16 mV at 0.6 V and 0.63 mV at 0.1 V.
- **Comparator start kicked the lower top plate.** The residue from each comparator start
  to its decision read 0.15 to 0.18 LSB (convert, extracted core), pulling a large plate
  difference toward zero. In a block run of both samplers, the array and the core at tt,
  0.3 V common mode and 57.5 LSB, the common source sagged to about 0.4 V in reset with the
  tail switch open. At the clock edge the tail node dumped about 20 fC, the common source
  rose to 0.99 V by the decision, and the input device on the lower gate went from deep
  subthreshold through strong inversion into triode. Its gate gave up 7.0 fC against 2.2 fC
  from the other device, about -0.17 LSB, all returned at reset. With the tail always on
  -0.093 LSB remained, from the conducting device's drain rising into triode through its
  gate-drain capacitance. With the integration capacitors also returned to the opposite
  input the change is 0.008, 0.022 and -0.019 LSB at tt, ss and ff on the extracted core
  (+0.005 LSB at the MSB decision, against -0.163). Crossed capacitors with the switched
  tail left up to -0.099 LSB at low common mode and were not taken. A neutralising
  capacitor sized alone (4.5 fF) cannot be drawn, since the kit's MIM generator draws
  nothing under 2 um, so the integration capacitors serve.
- **Codes outward at the ends with the always-on pair.** With the tail always on and the
  integration capacitors on the opposite inputs, codes 2 and 253 read 1 and 254 at ff and
  253 read 254 at tt (convert). The MSB step of the model's block run fell from 0.5991 to
  0.5984 V at tt against the ideal 0.6 V: about 7 fF more on each top plate made the
  array's steps 0.27% short, 0.34 LSB at the ends. The array's dummy capacitor (about
  13 fF) is removed, and the MSB step is now 0.5996 V at tt and 0.5991 V at ff.
- **Comparator slowed by wiring and a weaker reference.** Each inner node carries 12 to
  24 fF of drawn wiring against the 1 fF estimate, and the lsb decision at ss rose from
  2.7 to 4.8 ns, failing its 4 ns row, with the first stage the slowest part (clk to the
  first-stage outputs took 1.7 ns against 0.9). Part of it was the bias: the reference
  ran 36% lower on the extracted core (1.89 against 2.95 uA at tt, startup). The
  schematic's 32 um wide device and its 4 um diode differ in threshold by their widths,
  which had added to the voltage across the resistor, while the layout draws the wide
  device as eight fingers of the diode's width. The schematic now gives every device
  drawn in fingers its ng, so both agree, and the resistor is 60 um instead of 85 for
  about 2.8 uA at tt. Against the wiring, the tail is 24 times the reference with a switch
  three times as wide as in the first cut, the clock inverter's NMOS is 1.5 um for the
  reset node's 25 fF, the integration capacitors are 2 by 2 um since the wiring adds about
  14 fF to each first-stage node, the latch's NMOS pair is 4 um and its PMOS pair 1 um,
  and the output stage's PMOS devices are 3 um. The lsb decision at ss is now 2.1 ns
  (decision, extracted core). A 32 times tail gave nothing more, since the latch and the
  output stage then set the time.
- **Start-up slowed by the pull-up's own channel.** The reference took 166 ns to settle
  after pd fell at ss, against the 150 ns wake row (startup). When pd falls, the 40 um
  long pull-up inverts, and its channel charge pulled the kick node 0.39 V below ground,
  from where 0.2 uA had to lift 25 fF of node. Moving the pull-up's row next to the
  start-up devices took the node to 10 fF, and keeping the tracks beside it empty cut its
  coupling to pd from 16 to 2 fF, which gained little. The pull-up is now 20 um long,
  for about 0.4 uA and half the channel charge, and the reference settles in 65 to 76 ns
  (startup, extracted core).

Core redesign and hand placement
--------------------------------

The comparator was redesigned for common-mode headroom and a bias that a second
channel can share, and the core redrawn by hand placement. Schematic figures below come
from `signoff sim ... --schematic` runs of the decision bench at ss, and the extracted
ones from runs on the drawn core, as named.

- **Current ratio short at ss with a 0.5 um tail.** With the wide pair near weak
  inversion and a 16/0.5 um tail, the first stage's current at 0.6 V common mode was 0.874
  of that at 0.1 V at ss, inside the 15% row by little. The tail had 0.61 V across it at
  0.1 V common mode and 0.12 V at 0.6 V, and at 0.5 um its current followed its drain. A
  wider tail at the same length gave 0.882, a 12 um pair 0.891 with a slower lsb decision,
  and a 2 um tail 0.936 with the 0.7 V decision 0.3 ns slower. The tail and its diode
  are now 1 um long at the same width to length, and the ratio is 0.92 at ss.
- **lsb decision slow on the drawn core.** With the tail four times its diode the lsb
  decision at ss took 3.21 ns on the schematic and 4.3 ns on the first hand-placed
  drawing, against the 4 ns row. Of the 4.3 ns, the first-stage drains took 2.1 ns to
  reach the latch's inputs, with about 9 fF of drawn wiring beside 7.5 fF of integration
  capacitor and the latch's input gates. The tail was made five times the diode (2.75 ns
  on the schematic), which costs about 4 uW at tt. Halving the latch's input devices
  gained only 0.06 ns more and was not taken.
- **Bit cycle 8.01 ns at ss on the facing-row drawing.** With the tail five times its
  diode the last decisions of a conversion took 2.9 to 3.0 ns at ss, and the longest bit
  cycle read 8.013 ns against 8 (convert at ss, extracted core). Six times the diode took
  the decision bench's lsb decision at ss from 2.92 to 2.57 ns and the current ratio from
  0.899 to 0.889, and the bit cycle to 7.64 ns (convert at ss, extracted core), for about
  4 uW more at tt.
- **Slow wake with decoupling on vtail.** A 120 fF cap_cmim from vtail to vref, beside the
  tail, and a 40 um pull-up in the bias's start-up, left the bias settling in 163.7 ns at
  ss against the 150 ns that the shortest wake leaves (startup bench, extracted core). The
  capacitor alone cost 27 ns. It is gone, since the tail's own gate, mostly to vref,
  decouples vtail, and the pull-up is 10 um long (about 0.8 uA while the bias runs), so
  the start-up kick is stronger. The bias now settles in 90.5 ns at ss, 98.2 ns with the
  tail six times its diode.
- **Convert stopped on the drawn core at chgtol 3e-14.** With the hand-placed core
  extracted, the convert deck stopped with 'timestep too small, trouble with node vref' at
  772 ns at tt and 891 ns at ss, and, with the decoupling capacitor removed, at 1683 ns at
  tt; the schematic core had run to its end at every corner with that tolerance. At
  chgtol 1e-14, ngspice's default, it ran to its end at tt, ss and ff with every code
  exact, in about 13 CPU minutes a corner with the model runs, so every bench now takes
  chgtol 1e-14 (README, CPU time).
- **Metered supplies slowed the convert run.** With a 0 V source in each block's supply
  pins, for the power by block, convert at tt had not ended after 45 minutes, where the
  same circuit without them took 13.7 CPU minutes; with the supply's extra breakpoints as
  well it had taken 21.7 CPU minutes when it was stopped. The meters are now taken only
  by the power run outside CI (make power), which on revision 2497a33 stopped at 598.5
  ns, at the wake, with 'timestep too small' on vref after 69 CPU minutes, so the power
  by block is not measured yet.
- **Rows stacked with long risers.** The first hand-placed drawing put each device group
  in its own row and joined the rows with Metal3 risers that ran side by side through the
  middle of the stack, next to the clk riser. The signal nodes carried 9 to 12 fF, the hold
  node ran 30 um because its clear device sat four rows away, and the two fallen nets
  crossed the full width at different levels (17% apart). A first tightening of the
  straps took the worst node from 11.75 to 11.38 fF.
- **Facing rows.** The latch's input row and the cross-coupled row now face each other
  with the hold nodes in the band between them, the cross-coupled row's gates face the
  PMOS row's gates, each fallen inverter sits on the side that uses it, and only one
  latch strap and one fallen strap cross the middle on each side. The worst signal node
  is now 7.18 fF (latchp) and every pair is within 0.21% (wiring bench, extracted core),
  but the first-stage drains (6.7 fF, held by the 9 um rise from the lower input row) and
  the latch nodes stay above the 5 fF row. A shared gate band for the cross-coupled and
  PMOS rows, without the ring edges between them, was estimated to give about 6 fF and
  was not drawn.
- **Start-up fault no longer built.** The planted start-up fault removed the start device
  from the schematic and from the bias row of the layout script. In the hand-placed
  drawing the shorter row moved the bias's riser field, and vbn's riser clashed with pd's,
  so the script refused to draw and the fault read as a failed build, not a catch. The
  fault now moves the device's drain onto its own source in the schematic, which the
  script follows without moving anything, and start_ua falls to about 3e-5 uA at tt.
- **Metal below minimum area.** Short column extensions on the narrow devices came to
  0.0897 um2 against 0.09 (M1.d), and a minimum strap centred off the 5 nm grid rounded
  down to 0.143 um2 (M2.d) after the tail grew to ten fingers. Extensions are now at least
  0.35 um long, and strap ends are snapped outward to the grid.
- **Aligned columns of facing rows.** In mirror image the drain columns of the two NMOS
  rows interleave, and their extensions clashed on Metal1. The cross-coupled row is drawn
  B A B A, so columns of one net line up, and the foot, reset and dummy sources run to vss
  over their own rows.
- **Grounds joined through the substrate only.** The vss rings of the clock and latch rows
  met only through the substrate, which LVS refuses. Metal ties now join them, and the
  join runs on the input shield risers, which also took 0.8 fF off each first-stage node.
- **No well capacitance in the extraction.** Magic's extraction rules for this kit hold
  no n-well capacitance, so the input pair's well (about 100 um2) added nothing to
  common. The simulated core now carries it as a capacitor of about 26 fF (make extracted).
  The extraction run by signoff with that netlist configured reads its own output, so
  Magic's own extraction comes from a configuration without it
  (signoff/extract/tolsar_core.toml).

