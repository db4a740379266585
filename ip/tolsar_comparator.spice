.subckt tolsar_comparator inp inn clk outp outn pd ibias vref vdd vss

* POWER-DOWN, VREF DOMAIN
xpdinvp pdb pd vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives static gates
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives static gates

* TAIL BIAS, VREF DOMAIN
* The bias's leg current flows through a local diode beside the tail, so that no
* other channel sees this one's kicks. The tail's own gate, mostly to its source
* on vref, decouples vtail. A 120 fF cap_cmim beside it slowed the wake by 27 ns.
xsteer vtail pdb ibias vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes the leg current while up
xdiode vtail vtail vref vref sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ a sixth of the tail, at its length
xoff vtail pdb vref vref sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tail off in power-down

* CLOCK INVERTER, VREF DOMAIN
xclockp reset clk vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets in 0.1 ns
xclockn reset clk vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ releases the drains quickly

* FIRST STAGE, VREF DOMAIN
* The tail is never switched off. In reset its current flows through the pair
* into the drain resets, so the pair's channel charge stays put when clk rises and
* does not pull the lower top plate up.
xtail common vtail vref vref sg13_lv_pmos w=48u l=1u ng=12 as=16.32p ad=16.32p ps=96.68u pd=96.68u $ six times the diode, for the lsb decision against the drawn wiring; 1 um long, so that its current holds with 0.1 V across it at 0.6 V common mode
* The pair's n-well is its common source, so the threshold does not move with
* the input common mode.
xinputp firstp inp common common sg13_lv_pmos w=8u l=0.25u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ near weak inversion, so its tail keeps headroom at 0.6 V
xinputn firstn inn common common sg13_lv_pmos w=8u l=0.25u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ near weak inversion, so its tail keeps headroom at 0.6 V
xresetp firstp reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drains low within 0.3 ns
xresetn firstn reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drains low within 0.3 ns
* Each integration capacitor returns to the other side's input, which is a top
* plate and as good as ground. A rising drain then lifts the opposite top plate
* about as much as it lifts its own through the input device's gate-drain
* capacitance, so a large input sees little differential kick.
xintegratep firstp inn cap_cmim w=2u l=2u $ 7.5 fF, the smallest the generator draws
xintegraten firstn inp cap_cmim w=2u l=2u $ 7.5 fF, the smallest the generator draws

* LATCH, VDD DOMAIN
* The first-stage drains rise from vss, and at the lowest common mode the pair
* leaves saturation once they pass about 0.45 V. NMOS devices on the drains
* release the latch near their threshold, well before that. PMOS devices would
* release it late, with little first-stage gain left.
xlatchinp holdp firstn foot vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um2, low offset
xlatchinn holdn firstp foot vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um2, low offset
xfoot foot clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cuts leakage in reset
xlatchnp latchp latchn holdp vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ double length for offset, wide for regeneration
xlatchnn latchn latchp holdn vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ double length for offset, wide for regeneration
xlatchpp latchp latchn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regenerates with the NMOS pair
xlatchpn latchn latchp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regenerates with the NMOS pair
xclearp latchp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset within 0.5 ns
xclearn latchn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset within 0.5 ns
xclearholdp holdp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ no memory between decisions
xclearholdn holdn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ no memory between decisions

* OUTPUT STAGE
* Both latch nodes dip together, to 0.45 to 0.7 V, before the latch resolves, so
* plain inverters let both outputs rise for a small input. outp is instead a NOR
* of latchp and a sense of latchn whose trip point is above the NOR's at every
* corner (0.58 against 0.53 V at ss, 0.79 against 0.61 V at ff), so that only one
* side can pass both at once.
xfallenpp fallenp latchp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ high trip point
xfallenpn fallenp latchp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ high trip point
xfallennp fallenn latchn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ high trip point
xfallennn fallenn latchn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ high trip point
xdrivepp stackp latchp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 30 fF of logic and wiring in 0.3 ns at ss
xenablepp outp fallenn stackp vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ last to switch, so on the output
xdrivepn outp latchp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ low trip point
xblockpn outp fallenn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the loser low
xdrivenp stackn latchn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 30 fF of logic and wiring in 0.3 ns at ss
xenablenp outn fallenp stackn vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ last to switch, so on the output
xdrivenn outn latchn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ low trip point
xblocknn outn fallenp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the loser low

.ends tolsar_comparator
