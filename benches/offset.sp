comparator offset shift between 0.6 V and 0.1 V common mode
.include ../ip/tolsar_core.spice

* The offset at each common mode is found by bisection over single decisions,
* each from the reset state, and read from the latch nodes at the end so that a
* slow, near-metastable decision still counts. Thirteen steps over +-50 mV give
* 12 uV. An offset at the edge of that range prints no figure, so the row fails.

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

xcore inp inn clk outp outn pd vref vdd vss tolsar_core

.control
foreach cm 0.6 0.1
  alterparam vcm = $cm
  let low = -0.05
  let high = 0.05
  repeat 13
    let middle = (low + high) / 2
    alterparam vid = $&middle
    reset
    tran 20p 8n
    let split = v(xcore.xcomparator.latchn) - v(xcore.xcomparator.latchp)
    if split[length(split) - 1] > 0
      let high = middle
    else
      let low = middle
    end
    destroy
  end
  let offset = (low + high) / 2 * 1000
  set offset_$cm = $&offset
  echo "cm $cm: offset $&offset mV"
  if abs(offset) gt 49.9
    set out_of_range = 1
  end
end

let vos_shift_mv = abs($offset_0.6 - $offset_0.1)
if $?out_of_range
  echo "offset outside the search range, no figure"
else
  echo "vos_shift_mv = $&vos_shift_mv"
end
.endc
.end
