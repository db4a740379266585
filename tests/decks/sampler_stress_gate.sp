sampler stress, switch gate to top plate worst
.include sampler_fake.inc

* Gate to top plate of XMS reads 1.5 V in the first window, release to vss of XMN4
* 1.4 V in the second. A sum in place of a difference would read 1.1 V.
vvdd vdd 0 1.0
vtrack track 0 0.6
vvin vin 0 0.6
vtop top 0 pwl(0 0.6 10n 0.6 10.1n -0.2 20n -0.2 20.1n 0.6)
xs vin top track vdd 0 sampler_fake gate_first=1.3 release_second=1.4

.control
tran 0.1n 50n
set stress_sampler = xs
set stress_in = vin
set stress_top = top
set stress_track = track
set stress_vdd = vdd
.include ../../benches/stress.inc
print stress_v stress_device stress_pair stress_bulk_v stress_bulk_device stress_bulk_pair
.endc
.end
