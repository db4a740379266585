offset measurement, below
.include core_offset_circuit.inc
.param upper_offset=-60m

.control
.include ../../benches/offset_measure.inc
.endc
.end
