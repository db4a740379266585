offset measurement, dead
.include core_offset_circuit.inc
.param dead=1

.control
.include ../../benches/offset_measure.inc
.endc
.end
