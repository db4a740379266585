comparator offset shift between 0.6 V and 0.1 V common mode
.include ../ip/tolsar_core.spice

* The offset at each common mode is found by bisection over single decisions,
* each from the reset state. An offset outside +-50 mV prints no figure, so the
* row fails.

.param vcm=0.6 vid=0

* SUPPLIES
vdd vdd 0 {vdd}
vreference vreference 0 {vref}
rreference vreference vref 10
vss vss 0 0
vpd pd 0 0

* CLOCK
vclk clk 0 pulse(0 {vdd} 1n 200p 200p 20n 40n)

* INPUT THROUGH THE ARRAY
vcommon common 0 {vcm}
vdiff diff 0 {vid}
einp drivep common diff 0 0.5
einn driven common diff 0 -0.5
rinp drivep inp 200
rinn driven inn 200
xarrayp inp vss cap_cmim w=58.3u l=58.3u
xarrayn inn vss cap_cmim w=58.3u l=58.3u
xload_p outp 0 cparasitic c=20f
xload_n outn 0 cparasitic c=20f

xcore inp inn clk outp outn pd vdd vss vref vdd vss tolsar_core

.control
.include offset_measure.inc
.endc
.end
