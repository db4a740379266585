comparator input-referred noise at 0.6 V and 0.1 V common mode
.include ../ip/tolsar_core.spice

* Transient devices are silent and ngspice has no periodic noise, so the noise is
* estimated from .noise. A transient decision gives the integration time T (clk
* rising to the first latch node leaving vdd) and the first-stage drain voltage at
* its end. The drains are then held at half that voltage, the mean of their ramp,
* and the input-referred density of the differential drain current is weighted by
* the integrator window sinc^2(pi f T), whose noise bandwidth is 1/(2T). Flicker
* noise below 100 kHz is left out, because over a record of a few microseconds it
* acts as offset. The 200 ohm sources are included and add under 1%.

.param vcm=0.6 vid=1m

* SUPPLIES
vdd vdd 0 {vdd}
vreference vreference 0 {vref}
rreference vreference vref 10
vss vss 0 0
vpd pd 0 0

* CLOCK, HIGH FOR THE OPERATING POINT
vclk clk 0 dc {vdd} pulse(0 {vdd} 3n 200p 200p 20n 40n)

* DIFFERENTIAL INPUT
vcommon common 0 {vcm}
vdiff diff 0 dc {vid} ac 1
einp drivep common diff 0 0.5
einn driven common diff 0 -0.5
rinp drivep inp 200
rinn driven inn 200
xload_p outp 0 cparasitic c=20f
xload_n outn 0 cparasitic c=20f

xcore inp inn clk outp outn pd vdd vss vref vdd vss tolsar_core

* DRAIN HOLD AND CURRENT SENSE
* The hold resistors are open during the transient and closed for .noise.
rholdp xcore.xcomparator.firstp holdp 1e15
rholdn xcore.xcomparator.firstn holdn 1e15
vholdp holdp 0 0
vholdn holdn 0 0
hsensep sensep 0 vholdp 1
hsensen sense sensep vholdn -1

* KLU has no noise analysis, so this deck alone uses the sparse solver.
.option sparse

.control
.include noise_measure.inc
.endc
.end
