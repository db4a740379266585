noise measurement, resistor
.include core_noise_circuit.inc
.param stale=0

.control
.include ../../benches/noise_measure.inc
.endc
.end
