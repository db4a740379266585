sampler stress, bulk pair worst
.include sampler_fake.inc

* The isolated well sits at -0.55 V and release at 1.1 V in the first window, so XMF
* reads 1.65 V from source to bulk and 1.55 V from gate to bulk, while no gate,
* source and drain pair exceeds 1.15 V.
vvdd vdd 0 1.0
vtrack track 0 0.6
vvin vin 0 0.6
vtop top 0 0.6
xs vin top track vdd 0 sampler_fake boost_bottom_first=-0.55 release_first=1.1

.control
tran 0.1n 50n
set stress_sampler = xs
set stress_in = vin
set stress_top = top
set stress_track = track
set stress_vdd = vdd
.include ../../benches/stress.inc
print stress_v stress_bulk_v stress_bulk_device stress_bulk_pair
.endc
.end
