decision measurement, flat
.include core_decision_outputs.inc
.param flat=1

.control
.include ../../benches/decision_measure.inc
.endc
.end
