* Behavioural channel A for the measurement beside a second comparator. Each state
* of channel B (idle, clocked with either edge, powered down) gives its own
* decision time and offset. The winning output steps to vdd a set delay after the
* clock, both at breakpoints, so that the times are exact. The latch nodes split
* as soon as the input passes the state's offset.

.param vdd=1.2 vcm=0.1 vid=1m clocked=0 phase=0 down=0
.param idle_delay=2n rising_delay=2n falling_delay=2n down_delay=2n
.param idle_vos=0.5m rising_vos=0.5m falling_vos=0.5m down_vos=0.5m
.param missing=0 double=0

* STATE
.param state={down ? 4 : (clocked ? (phase ? 3 : 2) : 1)}
.param delay={state == 1 ? idle_delay : (state == 2 ? rising_delay : (state == 3 ? falling_delay : down_delay))}
.param vos={state == 1 ? idle_vos : (state == 2 ? rising_vos : (state == 3 ? falling_vos : down_vos))}
.param up={vid > vos}
.param absent={(missing == state) && (vid < 0)}
.param twice={(double == state) && (vid > 0)}

* WAVES
* With double set, the losing output of the +1 mV decision rises 1 ns after the winner.
.param edge=9n
.param rise_at={edge + delay}
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 {edge - 1p} 0 {edge} {vdd})
vwin win 0 pwl(0 0 {rise_at - 1p} 0 {rise_at} {vdd})
vlate late 0 pwl(0 0 {rise_at + 999p} 0 {rise_at + 1n} {vdd})
boutp outp 0 v = up * (1 - absent) * v(win) + (1 - up) * twice * v(late)
boutn outn 0 v = (1 - up) * (1 - absent) * v(win) + up * twice * v(late)

.subckt standin_comparator
blatchn latchn 0 v = 0.6 + 0.6 * tanh((vid - vos) * 1e6)
blatchp latchp 0 v = 0.6 - 0.6 * tanh((vid - vos) * 1e6)
.ends standin_comparator

.subckt standin_core
xcomparator standin_comparator
.ends standin_core

xcore standin_core
