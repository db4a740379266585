offset measurement, beyond
.include core_offset_circuit.inc
.param lower_offset=60m

.control
.include ../../benches/offset_measure.inc
.endc
.end
