tolsar model: comparator input-referred noise and integration time against common mode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Transient devices are silent, so the noise is an estimate from .noise, made as for the
* noise rows at every common mode of the model. A transient decision gives the
* integration time T, from clk rising through vdd/2 to latchp falling through 0.9 vdd,
* and the first-stage drain voltage at its end. The drains are then held at half that
* voltage, the mean of their ramp, and the input-referred density of the differential
* drain current is weighted by sinc^2(pi f T) from 100 kHz up.

.param vcm=0.6 vid=1m

* SUPPLIES
vdd vdd 0 {vdd}
vreference vreference 0 {vref}
rreference vreference vref 10
vpd pd 0 0

* CLOCK, HIGH FOR THE OPERATING POINT
vclk clk 0 dc {vdd} pulse(0 {vdd} 3n 150p 150p 20n 40n)

* DIFFERENTIAL INPUT
vcommon common 0 {vcm}
vdiff diff 0 dc {vid} ac 1
einp drivep common diff 0 0.5
einn driven common diff 0 -0.5
rinp drivep inp 200
rinn driven inn 200
xload_p outp 0 cparasitic c=20f
xload_n outn 0 cparasitic c=20f

xcore inp inn clk outp outn pd vdd 0 vref vdd 0 tolsar_core

* DRAIN HOLD AND CURRENT SENSE
* The hold resistors are open during the transient and closed for .noise.
rholdp xcore.xcomparator.firstp holdp 1e15
rholdn xcore.xcomparator.firstn holdn 1e15
vholdp holdp 0 0
vholdn holdn 0 0
hsensep sensep 0 vholdp 1
hsensen sense sensep vholdn -1

.control
let point = 0
foreach cm 0.02 0.075 0.15 0.3 0.6
  alterparam vcm = $cm
  reset
  alter rholdp = 1e15
  alter rholdn = 1e15
  echo "common_mode_v_{$&point} = $cm"

  * INTEGRATION TIME
  * Each edge is read as the first sample past its level.
  tran 10p 12n
  let half = v(vdd)[0] / 2
  let level = 0.9 * v(vdd)[0]
  let index = vector(length(time))
  let clock_index = vecmin(index + (v(clk) lt half) * 1e9)
  let latch_index = vecmin(index + ((v(xcore.xcomparator.latchp) gt level) + (index lt clock_index) gt 0) * 1e9)
  set found = 0
  if (clock_index lt 1e9) & (latch_index lt 1e9)
    if v(xcore.xcomparator.latchp)[clock_index] gt level
      set found = 1
    end
  end
  if $found eq 1
    let window = time[latch_index] - time[clock_index]
    let hold = (v(xcore.xcomparator.firstp)[latch_index] + v(xcore.xcomparator.firstn)[latch_index]) / 4
    let window_ns = window * 1e9
    echo "window_ns_{$&point} = $&window_ns"
    set window = $&window
    set hold = $&hold

    * INPUT-REFERRED DENSITY
    * KLU has no noise analysis, so the sparse solver takes over for it.
    option sparse
    alter rholdp = 1m
    alter rholdn = 1m
    alter vholdp dc = $hold
    alter vholdn dc = $hold
    noise v(sense) vdiff dec 20 100k 100G
    setplot previous
    let x = pi * frequency * $window
    let weight = (sin(x) / x)^2
    let variance = integ(inoise_spectrum^2 * weight)
    let total = sqrt(variance[length(variance) - 1])
    if total gt 0
      echo "noise_v_{$&point} = $&total"
    else
      echo "noise: no noise at the output at $cm V, so no figure"
    end
    option klu
  else
    echo "noise: no latch decision in the window at $cm V, so no figure"
  end
  destroy all
  let point = point + 1
end
.endc
.end
