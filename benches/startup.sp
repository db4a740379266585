bias start-up after a supply ramp and after power-down release
.include ../ip/tolsar_core.spice

* Both supplies ramp over 10 us with pd low. pd is then high from 13 us to 14 us.
* A bench replica of the comparator's tail diode, gate on vtail and drain held
* at v(vtail), copies the bias leg current, which is the reference current. The
* tail mirrors the same gate at the same current density, so its current settles
* with the replica. The start current is read 1 us after the ramp and 300 ns
* after the release, when the first conversion may already run, and the
* power-down current 100 ns before the release.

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

xcore inp inn clk outp outn pd vdd vss vref vdd vss tolsar_core

* TAIL DIODE REPLICA
xreplica replica xcore.xcomparator.vtail vreference vreference sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vsense replica drain 0
edrain drain 0 xcore.xcomparator.vtail 0 1

.control
.include startup_measure.inc
.endc
.end
