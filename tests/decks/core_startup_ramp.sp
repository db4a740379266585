start-up measurement, ramp
.include core_startup_circuit.inc
.param ramp=2u settled=3u peak=3.5u

.control
.include ../../benches/startup_measure.inc
.endc
.end
