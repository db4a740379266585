tolsar model: comparator offset and decision time against common mode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Each case is one decision from the reset state. The inputs sit on the array's
* capacitance behind 1 Gohm, so they float during the decision as the top plates do in a
* conversion, and whatever the comparator kicks onto them stays there. At each common
* mode of a conversion the offset comes from a bisection over single decisions, then
* inputs of 0.01 to 100 mV beyond it give the decision time, from clk rising through
* vdd/2 to the first output rising through vdd/2. The smallest input lies within the
* bisection's step, so either output may win it. At 1 mV the reset time runs from clk
* falling through vdd/2 to the winning output falling through vdd/2.

.param vcm=0.6 vid=0

* SUPPLIES
vdd vdd 0 {vdd}
vreference vreference 0 {vref}
rreference vreference vref 10
vpd pd 0 0

* CLOCK
vclk clk 0 pulse(0 {vdd} 1n 150p 150p 6n 20n)

* FLOATING INPUT ON THE ARRAY
vcommon common 0 {vcm}
vdiff diff 0 {vid}
einp drivep common diff 0 0.5
einn driven common diff 0 -0.5
rinp drivep inp 1g
rinn driven inn 1g
xarrayp inp 0 cap_cmim w=58.3u l=58.3u
xarrayn inn 0 cap_cmim w=58.3u l=58.3u

* LOGIC LOAD
xload_p outp 0 cparasitic c=20f
xload_n outn 0 cparasitic c=20f

xcore inp inn clk outp outn pd vdd 0 vref vdd 0 tolsar_core

.control
* TABLES AND ACCUMULATORS
* They are made before the first analysis, so they live in the constants plot.
let inputs = vector(5)
let inputs[0] = 1e-5
let inputs[1] = 1e-4
let inputs[2] = 1e-3
let inputs[3] = 1e-2
let inputs[4] = 1e-1
let low = 0
let high = 0
let middle = 0
let moved_low = 0
let moved_high = 0
let offset = 0
let point = 0
let index = 0
let case = 0
let value = 0
let delay = 0
let reset_time = 0
while index lt 5
  let value = inputs[index]
  echo "decision_input_v_{$&index} = $&value"
  let index = index + 1
end

foreach cm 0.02 0.075 0.15 0.3 0.6
  alterparam vcm = $cm
  echo "common_mode_v_{$&point} = $cm"

  * BISECTION
  * Ten decisions over +-20 mV give 40 uV. Each is read from the latch nodes just
  * before clk falls, so a slow decision near the offset still counts.
  let low = -0.02
  let high = 0.02
  let moved_low = 0
  let moved_high = 0
  repeat 10
    let middle = (low + high) / 2
    alterparam vid = $&middle
    reset
    tran 20p 7n 0 100p
    let split = v(xcore.xcomparator.latchn) - v(xcore.xcomparator.latchp)
    if split[length(split) - 1] gt 0
      let high = middle
      let moved_high = 1
    else
      let low = middle
      let moved_low = 1
    end
    destroy
  end

  * An end that never moved means an offset beyond it, or no decision at all.
  if (moved_low eq 0) | (moved_high eq 0)
    echo "comparator: offset outside +-20 mV or no decision at $cm V, so no figure"
  else
    let offset = (low + high) / 2
    echo "offset_v_{$&point} = $&offset"

    * DECISION TIMES
    let case = 0
    while case lt 5
      let value = offset + inputs[case]
      alterparam vid = $&value
      reset
      tran 20p 9n 0 100p
      let half = v(vdd)[0] / 2
      meas tran clock_rise when v(clk)=$&half rise=1
      meas tran peak_p max v(outp) from=1n to=7n
      meas tran peak_n max v(outn) from=1n to=7n
      if (peak_p gt half) & (peak_n gt half)
        echo "comparator: both outputs rose at $cm V and input $&case, so no figure"
      else
        if peak_p gt half
          meas tran winner_rise when v(outp)=$&half rise=1
        else
          meas tran winner_rise when v(outn)=$&half rise=1
        end
        let delay = (winner_rise - clock_rise) * 1e9
        echo "decision_ns_{$&point}_{$&case} = $&delay"
      end
      if case eq 2
        meas tran clock_fall when v(clk)=$&half fall=1
        meas tran winner_fall when v(outp)=$&half fall=1
        let reset_time = (winner_fall - clock_fall) * 1e9
        echo "reset_ns_{$&point} = $&reset_time"
      end
      destroy
      let case = case + 1
    end
  end
  let point = point + 1
end
.endc
.end
