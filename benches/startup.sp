bias start-up after a supply ramp and after power-down release
.include ../ip/tolsar_core.spice

* Both supplies ramp over 10 us with pd low. pd is then high from 13 us to 14 us.
* A bench replica of the bias reference diode, gate on vbp and drain held at
* v(vbp), copies the reference current. The comparator tail mirrors the same gate
* at the same current density, so its current settles with the replica. The
* start current is read 1 us after the ramp and 300 ns after the release, when
* the first conversion may already run.

* SUPPLIES
vdd vdd 0 pwl(0 0 10u {vdd})
vreference vreference 0 pwl(0 0 10u {vref})
rreference vreference vref 10
vss vss 0 0
vpd pd 0 pwl(0 0 13u 0 13.0002u {vdd} 14u {vdd} 14.0002u 0)

* COMPARATOR IDLE IN RESET
vclk clk 0 0
vcommon common 0 0.6
rinp common inp 200
rinn common inn 200
xload_p outp 0 cparasitic c=20f
xload_n outn 0 cparasitic c=20f

xcore inp inn clk outp outn pd vref vdd vss tolsar_core

* REFERENCE REPLICA
xreplica replica xcore.vbp vreference vreference sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsense replica drain 0
edrain drain 0 xcore.vbp 0 1

.control
tran 1n 17u
let current = i(vsense)

* START CURRENT
meas tran ramp_current find current at=11u
meas tran release_current find current at=14.3001u
meas tran settled_current find current at=16.9u
meas tran supply_pd find i(vdd) at=13.9u
meas tran reference_pd find i(vreference) at=13.9u
let start_ua = min(ramp_current, release_current) * 1e6

* SETTLING AFTER RELEASE
let release = 14.0001u
let band = abs(current - settled_current) - 0.1 * settled_current
let outside = (band gt 0) * (time gt release) * time
let settle_ns = (vecmax(outside) - release) * 1e9

let pd_ua = -(supply_pd + reference_pd) * 1e6
echo "reference current: $&ramp_current A after the ramp, $&release_current A 300 ns after release"
echo "power-down current from vdd and vref: $&pd_ua uA"
echo "settle_ns = $&settle_ns"
echo "start_ua = $&start_ua"
.endc
.end
