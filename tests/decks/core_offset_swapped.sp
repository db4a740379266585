offset measurement, swapped
.include core_offset_circuit.inc
.param upper_offset=-1.2m lower_offset=3.1m

.control
.include ../../benches/offset_measure.inc
.endc
.end
