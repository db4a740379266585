sampler stress, latch node not saved
.include sampler_fake.inc

vvdd vdd 0 1.0
vtrack track 0 0.6
vvin vin 0 0.6
vtop top 0 pwl(0 0.6 10n 0.6 10.1n -0.2 20n -0.2 20.1n 0.6)
xs vin top track vdd 0 sampler_fake gate_first=1.3

.control
save v(vin) v(top) v(track) v(vdd) v(xs.track_n) v(xs.track_d) v(xs.set_n) v(xs.delay)
+ v(xs.charge) v(xs.release) v(xs.gate) v(xs.boost_top) v(xs.boost_bottom) v(xs.latch_n) v(xs.set)
tran 0.1n 50n
set stress_sampler = xs
set stress_in = vin
set stress_top = top
set stress_track = track
set stress_vdd = vdd
.include ../../benches/stress.inc
print stress_v stress_bulk_v
.endc
.end
