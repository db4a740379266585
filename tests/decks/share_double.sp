measurement beside a second comparator, both outputs rising with channel B clocked
.include share_standin.inc
.param rising_delay=2.1n falling_delay=1.96n down_delay=2.02n
.param double=3

.control
.include ../../benches/share_measure.inc
.endc
.end
