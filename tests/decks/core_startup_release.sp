start-up measurement, release
.include core_startup_circuit.inc
.param ramp=3u settled=2u peak=2.5u

.control
.include ../../benches/startup_measure.inc
.endc
.end
