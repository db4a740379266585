sampler stress, second instance misnamed
.include sampler_fake.inc

* The first call is sound and reads 1.5 V. The second names an instance that does
* not exist, so it must leave no figure, not the first call's.
vvdd vdd 0 1.0
vtrack track 0 0.6
vvin vin 0 0.6
vtop top 0 pwl(0 0.6 10n 0.6 10.1n -0.2 20n -0.2 20.1n 0.6)
xp vin top track vdd 0 sampler_fake gate_first=1.3
xn vin top track vdd 0 sampler_fake

.control
tran 0.1n 50n
set stress_in = vin
set stress_top = top
set stress_track = track
set stress_vdd = vdd
set stress_sampler = xp
.include ../../benches/stress.inc
let first_v = stress_v
print first_v
set stress_sampler = xm
.include ../../benches/stress.inc
print stress_v stress_bulk_v
.endc
.end
