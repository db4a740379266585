tolsar sampler bench
.include ../ip/tolsar_sampler.spice

* SUPPLIES AND ARRAY BOTTOM PLATES
* The bottom plates go to ground after the sampling edge, as at the end of a conversion near code 253,
* so the open switch sees the full input across it during the power-down hold.
vdd vdd 0 {vdd}
vplate plate_source 0 pwl(0 {vref} 55n {vref} 55.2n 0 2100n 0 2100.2n {vref})
rplate plate_source plate 10

* INPUT AND TRACK
vin vin_source 0 pwl(0 0 12n 0 12.2n 1.17 1000n 1.17 1000.2n 0.02)
rin vin_source vin 200
vtrack track 0 pwl(0 0 2n 0 2.2n {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd} 50n {vdd} 50.2n 0
+ 2120n 0 2120.2n {vdd} 2150n {vdd} 2150.2n 0)

* SAMPLER WITH ARRAY LOAD
xs vin top track vdd 0 tolsar_sampler
xarray top plate cap_cmim w=58.3u l=58.3u
xparasitic top 0 cap_cmim w=4.47u l=4.47u

* ON-RESISTANCE PROBE
* A second sampler keeps tracking while its input steps from 0 to 1.2 V. A 100 uA test current through
* the switch gives the on-resistance at each level.
vin_probe probe_source 0 pwl(0 0 5n 0 5.2n 0.2 10n 0.2 10.2n 0.4 15n 0.4 15.2n 0.6 20n 0.6 20.2n 0.8
+ 25n 0.8 25.2n 1.0 30n 1.0 30.2n 1.2)
rin_probe probe_source probe_in 200
vtrack_probe track_probe 0 pwl(0 0 2n 0 2.2n {vdd})
xprobe probe_in probe_top track_probe vdd 0 tolsar_sampler
xprobe_load probe_top 0 cap_cmim w=11.5u l=11.5u
iprobe 0 probe_top 100u

.control
save v(vdd) v(vin) v(top) v(track) v(probe_in) v(probe_top)
+ v(xs.boost_bottom) v(xs.boost_top) v(xs.charge) v(xs.delay) v(xs.gate) v(xs.latch) v(xs.latch_n) v(xs.release) v(xs.set) v(xs.set_n) v(xs.track_d) v(xs.track_n)
tran 10p 2160n 0 1n
let half = vecmax(v(vdd))/2

* ON-RESISTANCE
let probe_drop = v(probe_top)-v(probe_in)
meas tran drop0 find probe_drop at=4.8n
meas tran drop1 find probe_drop at=9.8n
meas tran drop2 find probe_drop at=14.8n
meas tran drop3 find probe_drop at=19.8n
meas tran drop4 find probe_drop at=24.8n
meas tran drop5 find probe_drop at=29.8n
meas tran drop6 find probe_drop at=34.8n
let ron = vector(7)
let ron[0] = drop0/100u
let ron[1] = drop1/100u
let ron[2] = drop2/100u
let ron[3] = drop3/100u
let ron[4] = drop4/100u
let ron[5] = drop5/100u
let ron[6] = drop6/100u
let ron_max_ohm = vecmax(ron)

* SETTLING
meas tran top_settled find v(top) at=45.1n
let settle_lsb = abs(top_settled-1.17)/9.375m
meas tran top_woken find v(top) at=2145.1n
let wake_settle_lsb = abs(top_woken-0.02)/9.375m

* SAMPLING EDGE
meas tran top_before find v(top) at=50n
meas tran top_after find v(top) at=54n
let pedestal_mv = (top_after-top_before)*1000
meas tran turnoff trig v(track) val=$&half fall=2 targ v(xs.gate) val=1.17 fall=1 td=49n
let turnoff_ps = turnoff*1e12

* HOLD
let boost = v(xs.boost_top)-v(xs.boost_bottom)
meas tran boost_start find boost at=100n
meas tran boost_end find boost at=2100n
let droop_mv = abs(boost_start-boost_end)*1000

* STRESS
* Every gate, source and drain pair of every device in xs, over the whole run.
let pair = vector(43) * 0
let pair[0] = vecmax(abs(v(track)))
let pair[1] = vecmax(abs(v(track)-v(xs.track_n)))
let pair[2] = vecmax(abs(v(xs.track_n)))
let pair[3] = vecmax(abs(v(track)-v(vdd)))
let pair[4] = vecmax(abs(v(xs.track_n)-v(vdd)))
let pair[5] = vecmax(abs(v(xs.track_d)-v(xs.track_n)))
let pair[6] = vecmax(abs(v(xs.track_d)))
let pair[7] = vecmax(abs(v(xs.track_d)-v(vdd)))
let pair[8] = vecmax(abs(v(xs.set_n)-v(xs.track_d)))
let pair[9] = vecmax(abs(v(xs.set_n)))
let pair[10] = vecmax(abs(v(xs.set_n)-v(vdd)))
let pair[11] = vecmax(abs(v(xs.delay)-v(xs.set_n)))
let pair[12] = vecmax(abs(v(xs.delay)))
let pair[13] = vecmax(abs(v(xs.delay)-v(vdd)))
let pair[14] = vecmax(abs(v(xs.charge)-v(xs.delay)))
let pair[15] = vecmax(abs(v(xs.charge)))
let pair[16] = vecmax(abs(v(xs.charge)-v(vdd)))
let pair[17] = vecmax(abs(v(xs.charge)-v(xs.release)))
let pair[18] = vecmax(abs(v(xs.release)))
let pair[19] = vecmax(abs(v(xs.release)-v(vdd)))
let pair[20] = vecmax(abs(v(xs.gate)-v(vin)))
let pair[21] = vecmax(abs(v(xs.gate)-v(top)))
let pair[22] = vecmax(abs(v(top)-v(vin)))
let pair[23] = vecmax(abs(v(xs.boost_bottom)-v(xs.gate)))
let pair[24] = vecmax(abs(v(xs.boost_bottom)-v(vin)))
let pair[25] = vecmax(abs(v(xs.boost_bottom)-v(xs.charge)))
let pair[26] = vecmax(abs(v(xs.boost_bottom)))
let pair[27] = vecmax(abs(v(xs.gate)-v(vdd)))
let pair[28] = vecmax(abs(v(xs.boost_top)-v(xs.gate)))
let pair[29] = vecmax(abs(v(xs.boost_top)-v(vdd)))
let pair[30] = vecmax(abs(v(xs.boost_top)-v(xs.latch_n)))
let pair[31] = vecmax(abs(v(xs.latch)-v(xs.latch_n)))
let pair[32] = vecmax(abs(v(xs.boost_top)-v(xs.latch)))
let pair[33] = vecmax(abs(v(xs.boost_bottom)-v(xs.latch_n)))
let pair[34] = vecmax(abs(v(xs.boost_bottom)-v(xs.latch)))
let pair[35] = vecmax(abs(v(xs.gate)-v(xs.latch_n)))
let pair[36] = vecmax(abs(v(xs.latch)-v(vdd)))
let pair[37] = vecmax(abs(v(xs.latch)-v(xs.release)))
let pair[38] = vecmax(abs(v(xs.set)-v(xs.set_n)))
let pair[39] = vecmax(abs(v(xs.set)-v(vdd)))
let pair[40] = vecmax(abs(v(xs.gate)-v(xs.set)))
let pair[41] = vecmax(abs(v(xs.gate)-v(xs.latch)))
let pair[42] = vecmax(abs(v(xs.latch)-v(xs.set)))
let stress_v = vecmax(pair)

echo "ron_max_ohm = $&ron_max_ohm"
echo "settle_lsb = $&settle_lsb"
echo "wake_settle_lsb = $&wake_settle_lsb"
echo "pedestal_mv = $&pedestal_mv"
echo "turnoff_ps = $&turnoff_ps"
echo "droop_mv = $&droop_mv"
echo "stress_v = $&stress_v"
.endc
.end
