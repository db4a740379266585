tolsar conversion of 16 DC inputs after a wake from power-down
.include ../ip/tolsar.spice

* INPUT CODES
* Successive inputs alternate between the ends of the range, so that incomplete
* tracking shows as a large error instead of hiding in a small step.
.param lsb={2.4/256}
.csparam supply={vdd}
.csparam reference={vref}
.param hold=253
.param c0=2 c1=253 c2=19 c3=236 c4=36 c5=219 c6=53 c7=202
.param c8=70 c9=185 c10=87 c11=168 c12=104 c13=151 c14=121 c15=134
.func lp(c) {0.6 + ((c + 0.5)*lsb - 1.2)/2}
.func ln(c) {0.6 - ((c + 0.5)*lsb - 1.2)/2}

* CLOCK AND POWER-DOWN
* Rising edges at 50 ns + k 100 ns. pd falls 2 ns before the falling edge at 600 ns,
* the phase that leaves the bias the least time, and rises again after the last code.
vclk clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vpd pd_source 0 pwl(0 0 10n {vdd} 597.9n {vdd} 598.1n 0 2344.9n 0 2345.1n {vdd})

* INPUTS
* They ramp up with the supplies, are held at a distant code during power-down,
* move as pd falls, and then change 1 ns after each sampling edge.
vinp inp_source 0 pwl(0 0 10n {lp(hold)} 597.9n {lp(hold)} 598.1n {lp(c0)}
+ 751.0n {lp(c0)} 751.2n {lp(c1)} 851.0n {lp(c1)} 851.2n {lp(c2)}
+ 951.0n {lp(c2)} 951.2n {lp(c3)} 1051.0n {lp(c3)} 1051.2n {lp(c4)}
+ 1151.0n {lp(c4)} 1151.2n {lp(c5)} 1251.0n {lp(c5)} 1251.2n {lp(c6)}
+ 1351.0n {lp(c6)} 1351.2n {lp(c7)} 1451.0n {lp(c7)} 1451.2n {lp(c8)}
+ 1551.0n {lp(c8)} 1551.2n {lp(c9)} 1651.0n {lp(c9)} 1651.2n {lp(c10)}
+ 1751.0n {lp(c10)} 1751.2n {lp(c11)} 1851.0n {lp(c11)} 1851.2n {lp(c12)}
+ 1951.0n {lp(c12)} 1951.2n {lp(c13)} 2051.0n {lp(c13)} 2051.2n {lp(c14)}
+ 2151.0n {lp(c14)} 2151.2n {lp(c15)})
vinn inn_source 0 pwl(0 0 10n {ln(hold)} 597.9n {ln(hold)} 598.1n {ln(c0)}
+ 751.0n {ln(c0)} 751.2n {ln(c1)} 851.0n {ln(c1)} 851.2n {ln(c2)}
+ 951.0n {ln(c2)} 951.2n {ln(c3)} 1051.0n {ln(c3)} 1051.2n {ln(c4)}
+ 1151.0n {ln(c4)} 1151.2n {ln(c5)} 1251.0n {ln(c5)} 1251.2n {ln(c6)}
+ 1351.0n {ln(c6)} 1351.2n {ln(c7)} 1451.0n {ln(c7)} 1451.2n {ln(c8)}
+ 1551.0n {ln(c8)} 1551.2n {ln(c9)} 1651.0n {ln(c9)} 1651.2n {ln(c10)}
+ 1751.0n {ln(c10)} 1751.2n {ln(c11)} 1851.0n {ln(c11)} 1851.2n {ln(c12)}
+ 1951.0n {ln(c12)} 1951.2n {ln(c13)} 2051.0n {ln(c13)} 2051.2n {ln(c14)}
+ 2151.0n {ln(c14)} 2151.2n {ln(c15)})
.include converter.inc

.control
save v(clk) v(pd) v(eoc) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(inp_source) v(inn_source) vvdd#branch vvref#branch
+ v(inp) v(inn) v(vdd) v(xadc.track) v(xadc.top_p) v(xadc.top_n) v(xadc.comp_clk) v(xadc.comp_p) v(xadc.comp_n)
+ v(xadc.xsample_p.boost_bottom) v(xadc.xsample_p.boost_top) v(xadc.xsample_p.charge) v(xadc.xsample_p.delay) v(xadc.xsample_p.gate) v(xadc.xsample_p.latch) v(xadc.xsample_p.latch_n) v(xadc.xsample_p.release) v(xadc.xsample_p.set) v(xadc.xsample_p.set_n) v(xadc.xsample_p.track_d) v(xadc.xsample_p.track_n) v(xadc.xsample_n.boost_bottom) v(xadc.xsample_n.boost_top) v(xadc.xsample_n.charge) v(xadc.xsample_n.delay) v(xadc.xsample_n.gate) v(xadc.xsample_n.latch) v(xadc.xsample_n.latch_n) v(xadc.xsample_n.release) v(xadc.xsample_n.set) v(xadc.xsample_n.set_n) v(xadc.xsample_n.track_d) v(xadc.xsample_n.track_n)
tran 0.5n 2800n 0 5n

* POWER-DOWN CURRENT AND POWER
meas tran idd_off1 avg vvdd#branch from=200n to=590n
meas tran iref_off1 avg vvref#branch from=200n to=590n
meas tran idd_off2 avg vvdd#branch from=2450n to=2790n
meas tran iref_off2 avg vvref#branch from=2450n to=2790n
meas tran idd_on avg vvdd#branch from=750.1n to=2250.1n
meas tran iref_on avg vvref#branch from=750.1n to=2250.1n
let pd_current_ua = -1e6*(idd_off1 + iref_off1)
print pd_current_ua
let pd_current_ua = -1e6*(idd_off2 + iref_off2)
print pd_current_ua
let power_vdd_uw = -1e6*supply*idd_on
let power_vref_uw = -1e6*reference*iref_on
let power_uw = power_vdd_uw + power_vref_uw
print power_uw power_vdd_uw power_vref_uw
* The window of the power by block, when convert.tcl meters the blocks (-meters).
let power_from = 750.1e-9
let power_to = 2250.1e-9

* SAMPLER STRESS
set stress_track = xadc.track
set stress_vdd = vdd
set stress_sampler = xadc.xsample_p
set stress_in = inp
set stress_top = xadc.top_p
.include stress.inc
let stress_p = stress_v
let stress_bulk_p = stress_bulk_v
set stress_sampler = xadc.xsample_n
set stress_in = inn
set stress_top = xadc.top_n
.include stress.inc
let stress_n = stress_v
let stress_bulk_n = stress_bulk_v
let stress_v = (stress_p + stress_n + abs(stress_p - stress_n)) / 2
let stress_bulk_v = (stress_bulk_p + stress_bulk_n + abs(stress_bulk_p - stress_bulk_n)) / 2
print stress_v stress_bulk_v

* WAVEFORMS FOR THE CODES
* At the simulator's own time points, since the residue and eoc setup need
* edges finer than any fixed step.
let top_p = v(xadc.top_p)
let top_n = v(xadc.top_n)
let comp_clk = v(xadc.comp_clk)
let comp_p = v(xadc.comp_p)
let comp_n = v(xadc.comp_n)
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(clk) v(pd) v(eoc) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(inp_source) v(inn_source) top_p top_n comp_clk comp_p comp_n
.endc
.end
