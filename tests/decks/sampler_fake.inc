.subckt sampler_fake vin top track vdd vss
+ track_n_first=0.6 track_n_second=0.6 track_d_first=0.6 track_d_second=0.6
+ set_n_first=0.6 set_n_second=0.6 delay_first=0.6 delay_second=0.6 charge_first=0.6
+ charge_second=0.6 release_first=0.6 release_second=0.6 gate_first=0.6 gate_second=0.6
+ boost_top_first=0.6 boost_top_second=0.6 boost_bottom_first=0.6 boost_bottom_second=0.6
+ latch_first=0.6 latch_second=0.6 latch_n_first=0.6 latch_n_second=0.6 set_first=0.6
+ set_second=0.6

* Each node rests at 0.6 V and takes its first value from 10 to 20 ns and its second
* from 30 to 40 ns.
vtrack_n track_n vss pwl(0 0.6 10n 0.6 10.1n {track_n_first} 20n {track_n_first} 20.1n 0.6
+ 30n 0.6 30.1n {track_n_second} 40n {track_n_second} 40.1n 0.6)
vtrack_d track_d vss pwl(0 0.6 10n 0.6 10.1n {track_d_first} 20n {track_d_first} 20.1n 0.6
+ 30n 0.6 30.1n {track_d_second} 40n {track_d_second} 40.1n 0.6)
vset_n set_n vss pwl(0 0.6 10n 0.6 10.1n {set_n_first} 20n {set_n_first} 20.1n 0.6
+ 30n 0.6 30.1n {set_n_second} 40n {set_n_second} 40.1n 0.6)
vdelay delay vss pwl(0 0.6 10n 0.6 10.1n {delay_first} 20n {delay_first} 20.1n 0.6
+ 30n 0.6 30.1n {delay_second} 40n {delay_second} 40.1n 0.6)
vcharge charge vss pwl(0 0.6 10n 0.6 10.1n {charge_first} 20n {charge_first} 20.1n 0.6
+ 30n 0.6 30.1n {charge_second} 40n {charge_second} 40.1n 0.6)
vrelease release vss pwl(0 0.6 10n 0.6 10.1n {release_first} 20n {release_first} 20.1n 0.6
+ 30n 0.6 30.1n {release_second} 40n {release_second} 40.1n 0.6)
vgate gate vss pwl(0 0.6 10n 0.6 10.1n {gate_first} 20n {gate_first} 20.1n 0.6
+ 30n 0.6 30.1n {gate_second} 40n {gate_second} 40.1n 0.6)
vboost_top boost_top vss pwl(0 0.6 10n 0.6 10.1n {boost_top_first} 20n {boost_top_first} 20.1n 0.6
+ 30n 0.6 30.1n {boost_top_second} 40n {boost_top_second} 40.1n 0.6)
vboost_bottom boost_bottom vss pwl(0 0.6 10n 0.6 10.1n {boost_bottom_first} 20n {boost_bottom_first} 20.1n 0.6
+ 30n 0.6 30.1n {boost_bottom_second} 40n {boost_bottom_second} 40.1n 0.6)
vlatch latch vss pwl(0 0.6 10n 0.6 10.1n {latch_first} 20n {latch_first} 20.1n 0.6
+ 30n 0.6 30.1n {latch_second} 40n {latch_second} 40.1n 0.6)
vlatch_n latch_n vss pwl(0 0.6 10n 0.6 10.1n {latch_n_first} 20n {latch_n_first} 20.1n 0.6
+ 30n 0.6 30.1n {latch_n_second} 40n {latch_n_second} 40.1n 0.6)
vset set vss pwl(0 0.6 10n 0.6 10.1n {set_first} 20n {set_first} 20.1n 0.6
+ 30n 0.6 30.1n {set_second} 40n {set_second} 40.1n 0.6)
.ends sampler_fake
