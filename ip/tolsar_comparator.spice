.subckt tolsar_comparator inp inn clk outp outn vbp vref vdd vss

* CLOCK INVERTER, VREF DOMAIN
xclockp reset clk vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets in 0.1 ns
xclockn reset clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starts the tail quickly

* FIRST STAGE, VREF DOMAIN
* The pair's n-well is its common source, so the threshold does not move with
* the input common mode.
xtail tail vbp vref vref sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 8 times the bias reference
xswitch common reset tail vref sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small drop at 0.6 V cm
xinputp firstp inp common common sg13_lv_pmos w=3u l=0.35u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1 um2, noise and offset shift
xinputn firstn inn common common sg13_lv_pmos w=3u l=0.35u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1 um2, noise and offset shift
xresetp firstp reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drains low within 0.3 ns
xresetn firstn reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drains low within 0.3 ns
xintegratep firstp vss cap_cmim w=3u l=3u $ 14 fF integration, sets noise
xintegraten firstn vss cap_cmim w=3u l=3u $ 14 fF integration, sets noise

* LATCH, VDD DOMAIN
* The first-stage drains rise from vss, and at the lowest common mode the pair
* leaves saturation once they pass about 0.45 V. NMOS devices on the drains
* release the latch near their threshold, well before that. PMOS devices would
* release it late, with little first-stage gain left.
xlatchinp holdp firstn foot vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um2, low offset
xlatchinn holdn firstp foot vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um2, low offset
xfoot foot clk vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cuts leakage in reset
xlatchnp latchp latchn holdp vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ offset, double length
xlatchnn latchn latchp holdn vss sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ offset, double length
xlatchpp latchp latchn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light latch load
xlatchpn latchn latchp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light latch load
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
xdrivepp stackp latchp vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 20 fF in 0.25 ns at tt
xenablepp outp fallenn stackp vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ last to switch, so on the output
xdrivepn outp latchp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ low trip point
xblockpn outp fallenn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the loser low
xdrivenp stackn latchn vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 20 fF in 0.25 ns at tt
xenablenp outn fallenp stackn vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ last to switch, so on the output
xdrivenn outn latchn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ low trip point
xblocknn outn fallenp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the loser low

* ESTIMATED WELL AND WIRE LOADS
xcwell common vss cparasitic c=5f
xcwirep firstp vss cparasitic c=1f
xcwiren firstn vss cparasitic c=1f
xcwirelatchp latchp vss cparasitic c=1f
xcwirelatchn latchn vss cparasitic c=1f
.ends tolsar_comparator
