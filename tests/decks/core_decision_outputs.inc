* Behavioural comparator outputs for the decision measurement. The winning output
* crosses vdd/2 a set delay after the clock does, and the losing one carries a
* bump of a set share of vdd. The switches below plant one fault each.

.param vdd=1.2 vcm=0.6 vid=1m
.param order=1 wrong=0 missing=0 double=0 early=0 stuck=0 clocked=1

* CASES
.param positive={vid > 0} standard={abs(vid) > 0.5m} msb={vcm > 0.3}
.param slow={positive == (order > 0)}
.param slow_small={order > 0 ? abs(vid) < 10u : abs(vid) > 200u}
.param delay={standard ? (msb ? (slow ? 3n : 2n) : (slow ? 2.5n : 1.5n)) : (slow_small ? 7n : 4n)}
.param first={msb && standard && positive}
.param final={(msb == 0) && (standard == 0) && (positive == 0) && abs(vid) > 200u}
.param bump={(order > 0 ? first : final) ? 0.2 : 0.1}

* PLANTED FAULTS
.param flipped={wrong && msb && standard && (positive == 0)}
.param absent={missing && (msb == 0) && abs(vid) > 20u && abs(vid) < 40u && positive}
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
