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

xcore inp inn clk outp outn pd vref vdd vss tolsar_core

* DRAIN HOLD AND CURRENT SENSE
* The hold resistors are open during the transient and closed for .noise.
rholdp xcore.xcomparator.firstp holdp 1e15
rholdn xcore.xcomparator.firstn holdn 1e15
vholdp holdp 0 0
vholdn holdn 0 0
hsensep sensep 0 vholdp 1
hsensen sense sensep vholdn -1

.control
foreach cm 0.6 0.1
  alterparam vcm = $cm
  reset

  * INTEGRATION TIME
  tran 5p 12n
  let half = v(vdd)[0] / 2
  let level = 0.9 * v(vdd)[0]
  meas tran tclock when v(clk)=$&half rise=1
  meas tran tlatch when v(xcore.xcomparator.latchp)=$&level fall=1
  meas tran drainp find v(xcore.xcomparator.firstp) at=tlatch
  meas tran drainn find v(xcore.xcomparator.firstn) at=tlatch
  let window = tlatch - tclock
  let hold = (drainp + drainn) / 4
  set window = $&window
  echo "cm $cm: window $window s, drains held at $&hold V"

  * INPUT-REFERRED DENSITY
  alter rholdp = 1m
  alter rholdn = 1m
  alter vholdp dc = $&hold
  alter vholdn dc = $&hold
  noise v(sense) vdiff dec 20 100k 100G
  setplot previous
  let x = pi * frequency * $window
  let weight = (sin(x) / x)^2
  let variance = integ(inoise_spectrum^2 * weight)
  let total = sqrt(variance[length(variance) - 1]) * 1000
  set total_$cm = $&total
  let white = inoise_spectrum[40]
  echo "cm $cm: $&white V/rtHz at 10 MHz, $&total mV rms"
end

echo "vn_cm600_mv = $total_0.6"
echo "vn_cm100_mv = $total_0.1"
.endc
.end
