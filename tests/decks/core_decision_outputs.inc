* Behavioural comparator outputs for the decision measurement. The winning output
* crosses vdd/2 a set delay after the clock does, and the losing one carries a
* bump of a set share of vdd. The first-stage drains ramp at a set rate for each
* common mode. The switches below plant one fault each.

.param vdd=1.2 vcm=0.6 vid=1m
.param order=1 wrong=0 missing=0 double=0 early=0 stuck=0 clocked=1 silent=0
.param ramp_upper=0.5n ramp_lower=0.4n flat=0

* CASES
.param positive={vid > 0} standard={abs(vid) > 0.5m} msb={vcm > 0.3} high={vcm > 0.65}
.param slow={positive == (order > 0)}
.param slow_small={order > 0 ? abs(vid) < 10u : abs(vid) > 200u}
.param delay={standard ? (msb ? (high ? (slow ? 5n : 4n) : (slow ? 3n : 2n)) : (slow ? 2.5n : 1.5n)) : (slow_small ? 7n : 4n)}
.param first={msb && standard && positive}
.param final={(msb == 0) && (standard == 0) && (positive == 0) && abs(vid) > 200u}
.param bump={high ? 0.3 : ((order > 0 ? first : final) ? 0.2 : 0.1)}

* PLANTED FAULTS
.param flipped={wrong && msb && (high == 0) && standard && (positive == 0)}
.param absent={(missing && (msb == 0) && abs(vid) > 20u && abs(vid) < 40u && positive) || (silent && high && positive)}
.param twice={double && ((msb && (standard == 0) && abs(vid) > 50u && abs(vid) < 200u && positive) || ((msb == 0) && standard && positive))}
.param high_early={early && (msb == 0) && standard && positive}
.param held={stuck && msb && (standard == 0) && abs(vid) > 200u && positive}
.param up={positive != flipped}

* WAVES
.param rise_at={2.1n + delay}
.param fall_at={held ? 40n : 22.3n}
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd * clocked} 2n 200p 200p 20n 60n)
vwin win 0 pwl(0 0 {rise_at - 50p} 0 {rise_at + 50p} {vdd} {fall_at - 50p} {vdd} {fall_at + 50p} 0)
vlose lose 0 pwl(0 0 {rise_at - 100p} 0 {rise_at} {bump * vdd} {rise_at + 100p} 0)
vlate late 0 pwl(0 0 {rise_at + 950p} 0 {rise_at + 1.05n} {vdd} {fall_at - 50p} {vdd} {fall_at + 50p} 0)
vearly before 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
boutp outp 0 v = up * (1 - absent) * v(win) + (1 - up) * (v(lose) + twice * v(late)) + high_early * v(before)
boutn outn 0 v = (1 - up) * (1 - absent) * v(win) + up * (v(lose) + twice * v(late))

* FIRST-STAGE DRAINS
* Their mean rises from 0.1 to 0.3 V in ramp_upper at 0.6 V common mode and in
* ramp_lower below it, while the drains part at a rate that differs between the
* two, so that either drain alone gives another ratio. With flat set, the mean
* stops at 0.2 V at the lower common mode.
.param ramp_time={msb ? ramp_upper : ramp_lower}
.param slope={0.2 / ramp_time}
.param spread={msb ? 0.5 : -0.3}
.param ceiling={(flat && (msb == 0)) ? 0.2 : 0.9}

.subckt standin_comparator
bfirstp firstp 0 v = min(ceiling, slope * max(0, time - 2.15n)) * (1 + spread)
bfirstn firstn 0 v = min(ceiling, slope * max(0, time - 2.15n)) * (1 - spread)
.ends standin_comparator

.subckt standin_core
xcomparator standin_comparator
.ends standin_core

xcore standin_core
