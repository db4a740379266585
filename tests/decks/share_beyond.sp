measurement beside a second comparator, an offset of 60 mV with channel B clocked
.include share_standin.inc
.param rising_delay=2.1n falling_delay=1.96n down_delay=2.02n
.param falling_vos=60m

.control
.include ../../benches/share_measure.inc
.endc
.end
