offset measurement, known
.include core_offset_circuit.inc
.param upper_offset=3.1m lower_offset=-1.2m

.control
.include ../../benches/offset_measure.inc
.endc
.end
