start-up measurement, held
.include core_startup_circuit.inc
.param stopped=0

.control
.include ../../benches/startup_measure.inc
.endc
.end
