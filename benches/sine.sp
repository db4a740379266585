tolsar spectrum of a -1 dBFS sine, 15 cycles in 32 coherent samples
.include ../ip/tolsar.spice

* CLOCK AND POWER-DOWN
* Rising edges at 50 ns + k 100 ns; the first sample is taken at 250 ns.
vclk clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vpd pd_source 0 pwl(0 0 10n {vdd} 97.9n {vdd} 98.1n 0)

* INPUTS
* 15/32 of 10 MS/s, 1.0695 V peak differential (-1 dBFS of 1.2 V). They ramp up
* with the supplies, so that no junction of the samplers is forward biased at the
* start.
vramp ramp 0 pwl(0 0 10n 1)
binp inp_source 0 v = v(ramp) * (0.6 + 0.534758 * sin(2 * pi * 4.6875e6 * time + pi / 6))
binn inn_source 0 v = v(ramp) * (0.6 + 0.534758 * sin(2 * pi * 4.6875e6 * time + 7 * pi / 6))
.include converter.inc

.control
save v(clk) v(pd) v(eoc) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(inp_source) v(inn_source)
tran 0.5n 3440n 0 5n
set wr_singlescale
set wr_vecnames
wrdata sine.dat v(clk) v(pd) v(eoc) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(inp_source) v(inn_source)
.endc
.end
