decision measurement, double
.include core_decision_outputs.inc
.param double=1

.control
.include ../../benches/decision_measure.inc
.endc
.end
