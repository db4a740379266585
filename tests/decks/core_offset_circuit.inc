* Behavioural comparator for the offset measurement: its latch nodes split by
* 1.2 V as soon as the input passes a set offset at each common mode.

.param vdd=1.2 vcm=0.6 vid=0
.param upper_offset=3.1m lower_offset=-1.2m dead=0
.param vos={vcm > 0.3 ? upper_offset : lower_offset}
.param gain={dead ? 0 : 1e6}

.subckt standin_comparator inp inn
blatchn latchn 0 v = 0.6 + 0.6 * tanh((v(inp) - v(inn) - vos) * gain)
blatchp latchp 0 v = 0.6 - 0.6 * tanh((v(inp) - v(inn) - vos) * gain)
.ends standin_comparator

.subckt standin_core inp inn
xcomparator inp inn standin_comparator
.ends standin_core

* INPUT
vcommon common 0 {vcm}
vdiff diff 0 {vid}
einp drivep common diff 0 0.5
einn driven common diff 0 -0.5
rinp drivep inp 200
rinn driven inn 200
xcore inp inn standin_core
