noise measurement, stale
.include core_noise_circuit.inc
.param stale=1

.control
.include ../../benches/noise_measure.inc
.endc
.end
