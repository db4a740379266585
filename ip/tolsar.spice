.include tolsar_sampler.spice
.include tolsar_cdac.spice
.include tolsar_core.spice
.include ../build/tolsar_logic.spice

.subckt tolsar vinp vinn vref clk pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd vss

* SAMPLING AND ARRAY
xsample_p vinp top_p top_n track vdd vss tolsar_sampler
xsample_n vinn top_n top_p track vdd vss tolsar_sampler
* The code latches take part in driving the positive plates, so dout7 to dout1 reach the array.
xdac top_p top_n dout7 dout6 dout5 dout4 dout3 dout2 dout1
+ decided6 decided5 decided4 decided3 decided2 decided1 decided0
+ dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 vref vss tolsar_cdac

* COMPARATOR AND BIAS
xcore top_p top_n comp_clk comp_p comp_n pd vdd vss vref vdd vss tolsar_core

* SAR CONTROL
xlogic clk pd comp_p comp_n track comp_clk
+ decided6 decided5 decided4 decided3 decided2 decided1 decided0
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
* comp_p also drives the eight data latches, about 18 fF, so comp_n carries the same.
xbalance_comp_n comp_n vss cap_cmim w=3.5u l=3.5u
xwire_dout7 dout7 vss cparasitic c=8f
xwire_dout6 dout6 vss cparasitic c=8f
xwire_dout5 dout5 vss cparasitic c=8f
xwire_dout4 dout4 vss cparasitic c=8f
xwire_dout3 dout3 vss cparasitic c=8f
xwire_dout2 dout2 vss cparasitic c=8f
xwire_dout1 dout1 vss cparasitic c=8f
xwire_decided6 decided6 vss cparasitic c=8f
xwire_decided5 decided5 vss cparasitic c=8f
xwire_decided4 decided4 vss cparasitic c=8f
xwire_decided3 decided3 vss cparasitic c=8f
xwire_decided2 decided2 vss cparasitic c=8f
xwire_decided1 decided1 vss cparasitic c=8f
xwire_decided0 decided0 vss cparasitic c=8f
xwire_dac_n6 dac_n6 vss cparasitic c=8f
xwire_dac_n5 dac_n5 vss cparasitic c=8f
xwire_dac_n4 dac_n4 vss cparasitic c=8f
xwire_dac_n3 dac_n3 vss cparasitic c=8f
xwire_dac_n2 dac_n2 vss cparasitic c=8f
xwire_dac_n1 dac_n1 vss cparasitic c=8f
xwire_dac_n0 dac_n0 vss cparasitic c=8f
.ends tolsar
