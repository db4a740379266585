* Stand-in for the startup bench: a reference current of set shape through the
* sense source, and resistors that draw 0.1 uA from vdd and 0.05 uA from
* vreference. In power-down, from 13 to 14 us, the current is zero.

.param ramp=3u settled=3u peak=3.5u stopped=1

vdd vdd 0 1.2
rsupply vdd 0 12meg
vreference vreference 0 1.2
rreference vreference 0 24meg

* Settled within 10% 190 ns after the release, after one overshoot past the band
ireference 0 sense pwl(0 0 10u {ramp} 12u {ramp} 12.5u {settled} 13u {settled}
+ 13.0002u {settled * (1 - stopped)} 14.0001u {settled * (1 - stopped)} 14.1501u {peak}
+ 14.2501u {settled} 17u {settled})
vsense sense 0 0
