* Stand-in for the noise bench: a comparator whose latchp passes 0.9 vdd a set
* window after clk passes vdd/2, with its first-stage drains at 0.4 and 0.6 V, and
* a resistor of known thermal noise between the input source and the sense node.

.param vdd=1.2 vcm=0.6 resistance=100k stale=0
.param window={vcm > 0.3 ? 2n : 3n}
.param fall_at={stale && vcm < 0.3 ? 40n : 3.1n + window - 100p}

.subckt standin_comparator
vlatchp latchp 0 pwl(0 {vdd} {fall_at} {vdd} {fall_at + 1n} 0)
vfirstp firstp 0 0.4
vfirstn firstn 0 0.6
.ends standin_comparator

.subckt standin_core
xcomparator standin_comparator
.ends standin_core

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 3n 200p 200p 20n 40n)
xcore standin_core

* NOISE PATH
vdiff diff 0 dc 0 ac 1
rnoise diff sense {resistance}

* HOLD ELEMENTS
rholdp parkp holdp 1e15
rholdn parkn holdn 1e15
vholdp holdp 0 0
vholdn holdn 0 0
rparkp parkp 0 1k
rparkn parkn 0 1k
