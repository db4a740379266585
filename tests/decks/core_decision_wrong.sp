decision measurement, wrong
.include core_decision_outputs.inc
.param wrong=1

.control
.include ../../benches/decision_measure.inc
.endc
.end
