decision measurement, missing
.include core_decision_outputs.inc
.param missing=1

.control
.include ../../benches/decision_measure.inc
.endc
.end
