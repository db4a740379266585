comparator decisions at the MSB, at the end of a conversion and for small inputs
.include ../ip/tolsar_core.spice

* Each case is one decision from the reset state, with the inputs held by the
* array capacitance behind 200 ohm. The time runs from clk rising through vdd/2 to
* the winning output rising through vdd/2. At 0.6 V common mode 1 mV gives the MSB
* decision and at 0.05 V 2 mV the last one. Inputs of 1 to 300 uV of either sign
* at both common modes give the latest decision and the losing output's peak.
* The MSB decision at 0.7 V and the first stage's current at 0.6 V against 0.1 V
* show its common-mode headroom.

.param vcm=0.6 vid=1m

* SUPPLIES
vdd vdd 0 {vdd}
vreference vreference 0 {vref}
rreference vreference vref 10
vss vss 0 0
vpd pd 0 0

* CLOCK
vclk clk 0 pulse(0 {vdd} 2n 200p 200p 20n 60n)

* INPUT THROUGH THE ARRAY
vcommon common 0 {vcm}
vdiff diff 0 {vid}
einp drivep common diff 0 0.5
einn driven common diff 0 -0.5
rinp drivep inp 200
rinn driven inn 200
xarrayp inp vss cap_cmim w=58.3u l=58.3u
xarrayn inn vss cap_cmim w=58.3u l=58.3u

* LOGIC LOAD
xload_p outp 0 cparasitic c=20f
xload_n outn 0 cparasitic c=20f

xcore inp inn clk outp outn pd vdd vss vref vdd vss tolsar_core

.control
.include decision_measure.inc
.endc
.end
