measurement beside a second comparator, no decision of -1 mV with channel B idle
.include share_standin.inc
.param rising_delay=2.1n falling_delay=1.96n down_delay=2.02n
.param missing=1

.control
.include ../../benches/share_measure.inc
.endc
.end
