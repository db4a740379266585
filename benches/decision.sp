comparator decision time at the MSB and at the end of a conversion
.include ../ip/tolsar_core.spice

* Each case is one decision from the reset state, with the inputs held by the
* array capacitance behind 200 ohm. The time runs from clk rising through vdd/2 to
* the expected output rising through vdd/2. A wrong or missing decision is
* reported as 1 ms.

.param vcm=0.6 sign=1
.param vid={sign * (vcm > 0.3 ? 1m : 2m)}

* SUPPLIES
vdd vdd 0 {vdd}
vreference vreference 0 {vref}
rreference vreference vref 10
vss vss 0 0
vpd pd 0 0

* CLOCK
vclk clk 0 pulse(0 {vdd} 10n 200p 200p 20n 60n)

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

xcore inp inn clk outp outn pd vref vdd vss tolsar_core

.control
foreach cm 0.6 0.05
  let worst = 0
  foreach sign 1 -1
    alterparam vcm = $cm
    alterparam sign = $sign
    reset
    tran 5p 34n
    let half = v(vdd)[0] / 2
    if $sign gt 0
      let expected = v(outp)
      let other = v(outn)
    else
      let expected = v(outn)
      let other = v(outp)
    end
    let clock_time = vecmin(time + (v(clk) lt half) * 1)
    let decision_time = vecmin(time + (expected lt half) * 1)
    let wrong = vecmax(other gt half)
    let release_time = vecmin(time + ((v(clk) gt half) + (time lt 30n) gt 0) * 1)
    let reset_time = vecmin(time + ((expected gt half) + (time lt 30n) gt 0) * 1)
    let delay = (decision_time - clock_time) * 1e9
    if wrong gt 0
      let delay = 1e6
    end
    if delay gt worst
      let worst = delay
    end
    let reset_delay = (reset_time - release_time) * 1e9
    echo "cm $cm sign $sign: decision $&delay ns, reset $&reset_delay ns"
  end
  set worst_$cm = $&worst
end

echo "t_msb_ns = $worst_0.6"
echo "t_lsb_ns = $worst_0.05"
.endc
.end
