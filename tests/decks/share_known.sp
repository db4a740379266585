measurement beside a second comparator, worst change in the first state
.include share_standin.inc
.param rising_delay=2.1n falling_delay=1.96n down_delay=2.02n
.param rising_vos=0.44m falling_vos=0.53m down_vos=0.51m

.control
.include ../../benches/share_measure.inc
.endc
.end
