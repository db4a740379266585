* Stand-ins of the model's three blocks, whose figures are known:
* - the sampler tracks vin through 50 ohm and opens as track falls through 0.9 V. A
*   node that follows track times (vin - 0.5 V) then couples through 10 fF, so the held
*   sample less the input is -1.2 V (vin - 0.5 V) 10 fF / Ctot, where Ctot is all the
*   top plate's capacitance, and the tracking time constant is 250 ohm Ctot with the
*   deck's 200 ohm source. Nothing couples into the other side's top plate;
* - the array has ideal plates of 40 fF units on the positive side and 30 fF units on
*   the negative side, and a dummy of one unit on each, so with the deck's 15 fF of wire
*   and the sampler's 10 fF a plate of weight 2^k lowers its top plate by
*   1.2 V 2^k Cu / (128 Cu + 25 fF);
* - the comparator's offset is 2 mV - 5 mV/V of common mode, it decides 2.5 ns
*   + 0.1 ns ln(1 V / |input|) after clk passes 0.6 V, and its outputs rise and fall
*   0.3 ns later through a matched line. Its latch nodes dip by half of vdd 1 + cm ns
*   after clk, and 100 kohm lead from each input to its first-stage drain.

.subckt tolsar_sampler vin top other track vdd vss
sswitch vin top track vss switch
.model switch sw vt=0.9 vh=0 ron=50 roff=1e15
bkick kick vss v = v(track) * (v(vin) - 0.5)
ckick kick top 10f
.ends tolsar_sampler

.subckt standin_plate top control vref vss units=1 unit=40f
cunit top bottom {units * unit}
bdriver bottom vss v = v(vref) * 0.5 * (1 - tanh(50 * (v(control) - 0.6)))
.ends standin_plate

.subckt standin_gated_plate top data decided vref vss units=1 unit=40f
cunit top bottom {units * unit}
bdriver bottom vss v = v(vref) * (1 - 0.25 * (1 + tanh(50 * (v(data) - 0.6))) * (1 + tanh(50 * (v(decided) - 0.6))))
.ends standin_gated_plate

.subckt tolsar_cdac top_p top_n data6 data5 data4 data3 data2 data1 data0
+ decided6 decided5 decided4 decided3 decided2 decided1 decided0
+ dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 vref vss
xp6 top_p data6 decided6 vref vss standin_gated_plate units=64
xp5 top_p data5 decided5 vref vss standin_gated_plate units=32
xp4 top_p data4 decided4 vref vss standin_gated_plate units=16
xp3 top_p data3 decided3 vref vss standin_gated_plate units=8
xp2 top_p data2 decided2 vref vss standin_gated_plate units=4
xp1 top_p data1 decided1 vref vss standin_gated_plate units=2
xp0 top_p data0 decided0 vref vss standin_gated_plate units=1
cdummy_p top_p vss 40f
xn6 top_n dac_n6 vref vss standin_plate units=64 unit=30f
xn5 top_n dac_n5 vref vss standin_plate units=32 unit=30f
xn4 top_n dac_n4 vref vss standin_plate units=16 unit=30f
xn3 top_n dac_n3 vref vss standin_plate units=8 unit=30f
xn2 top_n dac_n2 vref vss standin_plate units=4 unit=30f
xn1 top_n dac_n1 vref vss standin_plate units=2 unit=30f
xn0 top_n dac_n0 vref vss standin_plate units=1 unit=30f
cdummy_n top_n vss 30f
.ends tolsar_cdac

.subckt tolsar_core inp inn clk outp outn pd pdshare ishare vref vdd vss
xcomparator inp inn clk outp outn vdd vss tolsar_comparator
.ends tolsar_core

.subckt tolsar_comparator inp inn clk outp outn vdd vss
* Nanoseconds since clk passed 0.6 V, as volts.
iramp vss ramp 1m
cramp ramp vss 1p
* Keeps the ramp finite at an operating point with clk high.
rramp ramp vss 1meg
sreset ramp vss vss clk reset
.model reset sw vt=-0.6 vh=0 ron=1 roff=1e15
bdifference difference vss v = v(inp) - v(inn) - (0.002 - 0.005 * (v(inp) + v(inn)) / 2)
bwins wins vss v = 0.5 * (1 + tanh(1e6 * v(difference)))
* The decision edge is smooth enough for the time step control and symmetric about its time.
bdone done vss v = 0.5 * (1 + tanh(20 * (v(ramp) - 2.5 - 0.1 * ln(1 / max(abs(v(difference)), 1e-9)))))
bdip dip vss v = 0.5 * (1 + tanh(1000 * (v(ramp) - 1 - (v(inp) + v(inn)) / 2)))
blatchp latchp vss v = v(vdd) * (1 - 0.5 * v(dip) - 0.5 * v(done) * v(wins))
blatchn latchn vss v = v(vdd) * (1 - 0.5 * v(dip) - 0.5 * v(done) * (1 - v(wins)))
* Each output doubles at the open end of a line driven through its own impedance.
brawp rawp vss v = v(vdd) * v(done) * v(wins)
brawn rawn vss v = v(vdd) * v(done) * (1 - v(wins))
rsentp rawp sentp 50
rsentn rawn sentn 50
tlinep sentp vss outp vss z0=50 td=0.3n
tlinen sentn vss outn vss z0=50 td=0.3n
rfirstp inp firstp 100k
rfirstn inn firstn 100k
.ends tolsar_comparator
