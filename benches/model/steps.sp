tolsar model: tracking, held samples and top-plate steps of samplers, array and comparator together
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Both samplers, the array and the core run together, driven as the logic drives them.
* After rounds of tracking and holding that charge the boost capacitors, two holds with
* the sides at 0.05 and 1.15 V give the held sample against the input, and the tracking
* between them the time constant. Two conversions at the centres of codes 128 and 127
* then switch the bits as the logic does: the MSB plate of one side, then the other
* side's six plates.
* The comparator is clocked for each bit and the top plates are read just before every
* comparator start, so a step holds the charge sharing with every parasitic of the top
* plate and whatever the comparator's decision and reset leave on the floating plates.

.param lsb={2.4/256}
.param high=1.15 low=0.05 above={0.6 + lsb/4} below={0.6 - lsb/4}
.param edge=0.15n start=110n

* SUPPLIES
* Supplies and inputs ramp up over 10 ns, since an operating point at full supply
* fails in the samplers' isolated p-wells.
vdd vdd 0 pwl(0 0 10n {vdd})
vreference vreference 0 pwl(0 0 10n {vref})
rreference vreference vref 10
vpd pd 0 0

* INPUTS
* Both sides sit at 0.6 V until the last hold before the measured ones, and then each
* moves 5 ns after a hold to the level of the next one.
vinp inp_source 0 pwl(0 0 10n 0.6 {start-30n} 0.6 {start-29.8n} {high} {start+5n} {high} {start+5.2n} {low}
+ {start+40n} {low} {start+40.2n} {above} {start+75n} {above} {start+75.2n} {below})
vinn inn_source 0 pwl(0 0 10n 0.6 {start-30n} 0.6 {start-29.8n} {low} {start+5n} {low} {start+5.2n} {high}
+ {start+40n} {high} {start+40.2n} {below} {start+75n} {below} {start+75.2n} {above})
rinp inp_source inp 200
rinn inn_source inn 200

* SAMPLERS
* After power-up a boost capacitor charges quickly only once the switch's gate has been
* pulled low, at a hold that follows tracking with the boost above about half of vdd,
* and at the slow corner that takes two rounds. The samplers therefore hold for 40 ns
* from the supply ramp, as in power-down, track for 5 ns and hold for 15 ns twice, and
* then track for 25 ns, which also brings the top plates down from where the reference
* ramp lifted them. The measured holds come at start and 35 ns later, and the two
* conversions sample at 70 and 165 ns after start, each after 25 ns of tracking.
vtrack track_source 0 pwl(0 0 40n 0 {40n+edge} {vdd} 45n {vdd} {45n+edge} 0 60n 0 {60n+edge} {vdd}
+ 65n {vdd} {65n+edge} 0 {start-25n} 0 {start-25n+edge} {vdd}
+ {start} {vdd} {start+edge} 0 {start+10n} 0 {start+10n+edge} {vdd}
+ {start+35n} {vdd} {start+35n+edge} 0 {start+45n} 0 {start+45n+edge} {vdd}
+ {start+70n} {vdd} {start+70n+edge} 0 {start+140n} 0 {start+140n+edge} {vdd}
+ {start+165n} {vdd} {start+165n+edge} 0)
rtrack track_source track 500
xsample_p inp top_p top_n track vdd 0 tolsar_sampler
xsample_n inn top_n top_p track vdd 0 tolsar_sampler
xwire_top_p top_p 0 cparasitic c=15f
xwire_top_n top_n 0 cparasitic c=15f

* COMPARATOR
* Eight starts 8 ns apart from 1.5 ns after each sampling edge, each 4.5 ns long.
vfirst first 0 pulse(0 {vdd} {start+71.5n} {edge} {edge} {4.5n-edge} 8n 8)
vsecond clock_source first pulse(0 {vdd} {start+166.5n} {edge} {edge} {4.5n-edge} 8n 8)
rclock clock_source clock 1k
xcore top_p top_n clock comp_p comp_n pd vdd 0 vref vdd 0 tolsar_core
xload_p comp_p 0 cparasitic c=20f
xload_n comp_n 0 cparasitic c=20f

* PLATE CONTROLS
* Each bit's data latch settles 3.5 ns after its comparator start and its step flop
* 0.5 ns later. Every plate returns 1 ns after the eighth comparison, while the data
* latches keep the code. The first conversion (code 128) pulls the positive MSB plate and
* then the negative plates 5 to 0, the second (code 127) the negative MSB plate and then
* the positive plates 5 to 0.
.param first_step={start+75.5n} second_step={start+170.5n} bit=8n back={start+133n} period=95n
vdata6 data6_source 0 pwl(0 0 {first_step-0.5n} 0 {first_step-0.5n+edge} {vdd}
+ {second_step-0.5n} {vdd} {second_step-0.5n+edge} 0)
vdata5 data5_source 0 pwl(0 0 {second_step+1*bit-0.5n} 0 {second_step+1*bit-0.5n+edge} {vdd})
vdata4 data4_source 0 pwl(0 0 {second_step+2*bit-0.5n} 0 {second_step+2*bit-0.5n+edge} {vdd})
vdata3 data3_source 0 pwl(0 0 {second_step+3*bit-0.5n} 0 {second_step+3*bit-0.5n+edge} {vdd})
vdata2 data2_source 0 pwl(0 0 {second_step+4*bit-0.5n} 0 {second_step+4*bit-0.5n+edge} {vdd})
vdata1 data1_source 0 pwl(0 0 {second_step+5*bit-0.5n} 0 {second_step+5*bit-0.5n+edge} {vdd})
vdata0 data0_source 0 pwl(0 0 {second_step+6*bit-0.5n} 0 {second_step+6*bit-0.5n+edge} {vdd})
vdecided6 decided6_source 0 pulse(0 {vdd} {first_step} {edge} {edge} {back-first_step} {period} 2)
vdecided5 decided5_source 0 pulse(0 {vdd} {first_step+1*bit} {edge} {edge} {back-first_step-1*bit} {period} 2)
vdecided4 decided4_source 0 pulse(0 {vdd} {first_step+2*bit} {edge} {edge} {back-first_step-2*bit} {period} 2)
vdecided3 decided3_source 0 pulse(0 {vdd} {first_step+3*bit} {edge} {edge} {back-first_step-3*bit} {period} 2)
vdecided2 decided2_source 0 pulse(0 {vdd} {first_step+4*bit} {edge} {edge} {back-first_step-4*bit} {period} 2)
vdecided1 decided1_source 0 pulse(0 {vdd} {first_step+5*bit} {edge} {edge} {back-first_step-5*bit} {period} 2)
vdecided0 decided0_source 0 pulse(0 {vdd} {first_step+6*bit} {edge} {edge} {back-first_step-6*bit} {period} 2)
vnegative6 negative6_source 0 pulse(0 {vdd} {second_step} {edge} {edge} {back-first_step} {period} 1)
vnegative5 negative5_source 0 pulse(0 {vdd} {first_step+1*bit} {edge} {edge} {back-first_step-1*bit} {period} 1)
vnegative4 negative4_source 0 pulse(0 {vdd} {first_step+2*bit} {edge} {edge} {back-first_step-2*bit} {period} 1)
vnegative3 negative3_source 0 pulse(0 {vdd} {first_step+3*bit} {edge} {edge} {back-first_step-3*bit} {period} 1)
vnegative2 negative2_source 0 pulse(0 {vdd} {first_step+4*bit} {edge} {edge} {back-first_step-4*bit} {period} 1)
vnegative1 negative1_source 0 pulse(0 {vdd} {first_step+5*bit} {edge} {edge} {back-first_step-5*bit} {period} 1)
vnegative0 negative0_source 0 pulse(0 {vdd} {first_step+6*bit} {edge} {edge} {back-first_step-6*bit} {period} 1)
* Standard-cell outputs, about 1 kohm each.
rdata6 data6_source data6 1k
rdata5 data5_source data5 1k
rdata4 data4_source data4 1k
rdata3 data3_source data3 1k
rdata2 data2_source data2 1k
rdata1 data1_source data1 1k
rdata0 data0_source data0 1k
rdecided6 decided6_source decided6 1k
rdecided5 decided5_source decided5 1k
rdecided4 decided4_source decided4 1k
rdecided3 decided3_source decided3 1k
rdecided2 decided2_source decided2 1k
rdecided1 decided1_source decided1 1k
rdecided0 decided0_source decided0 1k
rnegative6 negative6_source dac_n6 1k
rnegative5 negative5_source dac_n5 1k
rnegative4 negative4_source dac_n4 1k
rnegative3 negative3_source dac_n3 1k
rnegative2 negative2_source dac_n2 1k
rnegative1 negative1_source dac_n1 1k
rnegative0 negative0_source dac_n0 1k
xdac top_p top_n data6 data5 data4 data3 data2 data1 data0
+ decided6 decided5 decided4 decided3 decided2 decided1 decided0
+ dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 vref 0 tolsar_cdac

.control
save v(top_p) v(top_n) v(inp_source) v(inn_source)
tran 0.2n 340n

* HELD SAMPLES
* Read 4 ns after the two holds, and just before the first comparator start of the
* first conversion, each against the input that it holds.
let start = 110e-9
let high = 1.15
let low = 0.05
let above = 0.6 + 2.4 / 256 / 4
let below = 0.6 - 2.4 / 256 / 4
let when = start + 4e-9
meas tran held_p1 find v(top_p) at=$&when
meas tran held_n1 find v(top_n) at=$&when
let when = start + 39e-9
meas tran held_p2 find v(top_p) at=$&when
meas tran held_n2 find v(top_n) at=$&when
let when = start + 71.45e-9
meas tran held_p3 find v(top_p) at=$&when
meas tran held_n3 find v(top_n) at=$&when
let pedestal = held_p2 - low
echo "positive_pedestal_input_v_0 = $&low"
echo "positive_pedestal_v_0 = $&pedestal"
let pedestal = held_p3 - above
echo "positive_pedestal_input_v_1 = $&above"
echo "positive_pedestal_v_1 = $&pedestal"
let pedestal = held_p1 - high
echo "positive_pedestal_input_v_2 = $&high"
echo "positive_pedestal_v_2 = $&pedestal"
let pedestal = held_n1 - low
echo "negative_pedestal_input_v_0 = $&low"
echo "negative_pedestal_v_0 = $&pedestal"
let pedestal = held_n3 - below
echo "negative_pedestal_input_v_1 = $&below"
echo "negative_pedestal_v_1 = $&pedestal"
let pedestal = held_n2 - high
echo "negative_pedestal_input_v_2 = $&high"
echo "negative_pedestal_v_2 = $&pedestal"

* TRACKING
* After the first hold each side tracks a 1.1 V step. The time constant comes from
* the error falling from 30% to 3% of the step, past the switch's turn-on.
let error_p = abs(v(top_p) - v(inp_source)) / abs(held_p1 - low)
let error_n = abs(v(top_n) - v(inn_source)) / abs(held_n1 - high)
let when = start + 10e-9
meas tran upper_p when error_p=0.3 fall=1 td=$&when
meas tran lower_p when error_p=0.03 fall=1 td=$&when
meas tran upper_n when error_n=0.3 fall=1 td=$&when
meas tran lower_n when error_n=0.03 fall=1 td=$&when
let tau = (lower_p - upper_p) / ln(10) * 1e9
echo "positive_track_tau_ns = $&tau"
let tau = (lower_n - upper_n) / ln(10) * 1e9
echo "negative_track_tau_ns = $&tau"

* STEPS
* The plates just before each comparator start of both conversions.
let first_p = vector(8)
let first_n = vector(8)
let second_p = vector(8)
let second_n = vector(8)
let index = 0
while index lt 8
  let when = start + 71.45e-9 + 8e-9 * index
  meas tran plate_p find v(top_p) at=$&when
  meas tran plate_n find v(top_n) at=$&when
  let first_p[index] = plate_p
  let first_n[index] = plate_n
  let when = start + 166.45e-9 + 8e-9 * index
  meas tran plate_p find v(top_p) at=$&when
  meas tran plate_n find v(top_n) at=$&when
  let second_p[index] = plate_p
  let second_n[index] = plate_n
  let index = index + 1
end

* Bit k moves after comparison 6 - k: the positive MSB and the negative bits 5 to 0 in
* the first conversion, the negative MSB and the positive bits 5 to 0 in the second. A
* step is the fall of the plate's own top plate, a cross step that of the other one.
let step = first_p[0] - first_p[1]
echo "positive_step_v_6 = $&step"
let step = first_n[0] - first_n[1]
echo "positive_cross_v_6 = $&step"
let step = second_n[0] - second_n[1]
echo "negative_step_v_6 = $&step"
let step = second_p[0] - second_p[1]
echo "negative_cross_v_6 = $&step"
let index = 1
while index lt 7
  let bit = 6 - index
  let step = second_p[index] - second_p[index + 1]
  echo "positive_step_v_$&bit = $&step"
  let step = second_n[index] - second_n[index + 1]
  echo "positive_cross_v_$&bit = $&step"
  let step = first_n[index] - first_n[index + 1]
  echo "negative_step_v_$&bit = $&step"
  let step = first_p[index] - first_p[index + 1]
  echo "negative_cross_v_$&bit = $&step"
  let index = index + 1
end
.endc
.end
