* SUPPLIES
* Both ramp up over 10 ns with pd high, since an operating point at full supply
* fails in the sampler's isolated p-well (NaN in its well diode). vdd has a
* breakpoint every nanosecond through the ramp and the 20 ns after it, since at ss
* and at -40 C with 1.32 V a longer trial step as the cold devices settle diverged,
* and the retries from there stopped the run.
vvdd vdd 0 pwl(0 0 1n {0.1*vdd} 2n {0.2*vdd} 3n {0.3*vdd} 4n {0.4*vdd} 5n {0.5*vdd}
+ 6n {0.6*vdd} 7n {0.7*vdd} 8n {0.8*vdd} 9n {0.9*vdd} 10n {vdd} 11n {vdd} 12n {vdd}
+ 13n {vdd} 14n {vdd} 15n {vdd} 16n {vdd} 17n {vdd} 18n {vdd} 19n {vdd} 20n {vdd}
+ 21n {vdd} 22n {vdd} 23n {vdd} 24n {vdd} 25n {vdd} 26n {vdd} 27n {vdd} 28n {vdd}
+ 29n {vdd} 30n {vdd})
vvref vref_source 0 pwl(0 0 10n {vref})
rvref vref_source vref 10

* CLOCK AND POWER-DOWN DRIVERS
rclk clk_source clk 50
rpd pd_source pd 50

* INPUT SOURCE IMPEDANCE
rinp inp_source inp 200
rinn inn_source inn 200

* CONVERTER AND ITS OUTPUT LOADS
xadc inp inn vref clk pd dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd 0 tolsar
xload_dout7 dout7 0 cparasitic c=20f
xload_dout6 dout6 0 cparasitic c=20f
xload_dout5 dout5 0 cparasitic c=20f
xload_dout4 dout4 0 cparasitic c=20f
xload_dout3 dout3 0 cparasitic c=20f
xload_dout2 dout2 0 cparasitic c=20f
xload_dout1 dout1 0 cparasitic c=20f
xload_dout0 dout0 0 cparasitic c=20f
xload_eoc eoc 0 cparasitic c=20f
