tolsar array settling of the MSB plate into its real loads
.include ../ip/tolsar_cdac.spice
.include ../ip/tolsar_sampler.spice
.include ../ip/tolsar_core.spice

* The samplers track 0.6 V and hold it on both top plates from 20 ns. At 30 ns the positive MSB
* plate falls, driven as the logic drives it: dout7 is already high and decided6
* rises with a standard-cell edge. The settling time runs from decided6 at vdd/2 to
* the top-plate difference staying within 0.1 LSB of its value 15 ns later.

.csparam lsb={2.4/256}

* SUPPLIES
* Supplies and input ramp up over 10 ns, since an operating point at full supply
* fails in the samplers' isolated p-wells.
vdd vdd 0 pwl(0 0 10n {vdd})
vreference vreference 0 pwl(0 0 10n {vref})
rreference vreference vref 10

* SAMPLERS AND COMPARATOR AS TOP-PLATE LOADS
vcommon common 0 pwl(0 0 10n 0.6)
rinp common inp 200
rinn common inn 200
vtrack track_source 0 pwl(0 0 10n {vdd} 20n {vdd} 20.15n 0)
rtrack track_source track 500
xsample_p inp top_p top_n track vdd 0 tolsar_sampler
xsample_n inn top_n top_p track vdd 0 tolsar_sampler
vpd pd 0 0
vclk comp_clk 0 0
xcore top_p top_n comp_clk outp outn pd vdd 0 vref vdd 0 tolsar_core

* PLATE CONTROLS
* Every control is low but dout7; decided6 rises through a gate-like source resistance.
vdecided decided_source 0 pwl(0 0 30n 0 30.15n {vdd})
rdecided decided_source decided6 1k
vdata data6 0 pwl(0 0 10n {vdd})
xdac top_p top_n data6 0 0 0 0 0 0 decided6 0 0 0 0 0 0 0 0 0 0 0 0 0 vref 0 tolsar_cdac

.control
save v(top_p) v(top_n) v(decided6) v(vdd)
tran 5p 45n
let half = vecmax(v(vdd)) / 2
let difference = v(top_p) - v(top_n)
meas tran launch when v(decided6)=$&half rise=1
meas tran final find difference at=45n
meas tran start find difference at=29.9n
let band = abs(difference - final) - 0.1 * lsb
let outside = (band gt 0) * (time gt launch) * time
let array_settle_ns = (vecmax(outside) - launch) * 1e9
let step_lsb = (start - final) / lsb
echo "msb_step_lsb = $&step_lsb"
echo "array_settle_ns = $&array_settle_ns"
.endc
.end
