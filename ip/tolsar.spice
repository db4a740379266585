.include tolsar_sampler.spice
.include tolsar_cdac.spice
.include tolsar_core.spice
.include ../build/tolsar_logic.spice

.subckt tolsar vinp vinn vref clk pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd vss

* SAMPLING AND ARRAY
xsample_p vinp top_p track vdd vss tolsar_sampler
xsample_n vinn top_n track vdd vss tolsar_sampler
xdac top_p top_n dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 vref vss tolsar_cdac

* COMPARATOR AND BIAS
xcore top_p top_n comp_clk comp_p comp_n pd vref vdd vss tolsar_core

* SAR CONTROL
xlogic clk pd comp_p comp_n track comp_clk dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd vss
+ tolsar_logic

* ESTIMATED WIRE LOADS
* Top plates run from the array edge to the switch and the comparator pair.
xwire_top_p top_p vss cparasitic c=15f
xwire_top_n top_n vss cparasitic c=15f
xwire_track track vss cparasitic c=10f
xwire_comp_clk comp_clk vss cparasitic c=10f
xwire_comp_p comp_p vss cparasitic c=8f
xwire_comp_n comp_n vss cparasitic c=8f
xwire_dac_p6 dac_p6 vss cparasitic c=8f
xwire_dac_p5 dac_p5 vss cparasitic c=8f
xwire_dac_p4 dac_p4 vss cparasitic c=8f
xwire_dac_p3 dac_p3 vss cparasitic c=8f
xwire_dac_p2 dac_p2 vss cparasitic c=8f
xwire_dac_p1 dac_p1 vss cparasitic c=8f
xwire_dac_p0 dac_p0 vss cparasitic c=8f
xwire_dac_n6 dac_n6 vss cparasitic c=8f
xwire_dac_n5 dac_n5 vss cparasitic c=8f
xwire_dac_n4 dac_n4 vss cparasitic c=8f
xwire_dac_n3 dac_n3 vss cparasitic c=8f
xwire_dac_n2 dac_n2 vss cparasitic c=8f
xwire_dac_n1 dac_n1 vss cparasitic c=8f
xwire_dac_n0 dac_n0 vss cparasitic c=8f
.ends tolsar
