tolsar spectrum of a -1 dBFS sine, 15 cycles in 32 coherent samples
.include ../ip/tolsar.spice

* SIMULATOR TOLERANCES
* With the default voltage tolerance, Newton iterations on the whole converter stall
* at a comparator or flop edge and ngspice stops with 'timestep too small'. A 1 mV
* voltage tolerance and a 1 Tohm shunt on every node keep it going; the shunt also
* gives the floating top plates a DC path for the operating point in power-down.
.option reltol=1e-3 vntol=1e-3 rshunt=1e12

* SUPPLIES
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 10

* CLOCK AND POWER-DOWN
* Rising edges at 50 ns + k 100 ns; the first sample is taken at 250 ns.
vclk clk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vpd pd 0 pwl(0 {vdd} 97.9n {vdd} 98.1n 0)

* INPUTS
* 15/32 of 10 MS/s, 1.0695 V peak differential (-1 dBFS of 1.2 V).
vinp inp_source 0 sin(0.6 0.534758 4.6875meg 0 0 30)
vinn inn_source 0 sin(0.6 0.534758 4.6875meg 0 0 210)
rinp inp_source inp 200
rinn inn_source inn 200

* CONVERTER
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

.control
save v(clk) v(pd) v(eoc) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(inp_source) v(inn_source)
tran 0.5n 3440n 0 5n
linearize v(clk) v(pd) v(eoc) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(inp_source) v(inn_source)
set wr_singlescale
set wr_vecnames
wrdata sine.dat v(clk) v(pd) v(eoc) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(inp_source) v(inn_source)
.endc
.end
