measurement beside a second comparator, worst change in the last state
.include share_standin.inc
.param rising_delay=2.02n falling_delay=1.96n down_delay=1.9n
.param rising_vos=0.51m falling_vos=0.47m down_vos=0.58m

.control
.include ../../benches/share_measure.inc
.endc
.end
