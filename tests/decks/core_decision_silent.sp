decision measurement, silent
.include core_decision_outputs.inc
.param silent=1

.control
.include ../../benches/decision_measure.inc
.endc
.end
