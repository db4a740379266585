decision measurement, reset
.include core_decision_outputs.inc
.param early=1 stuck=1

.control
.include ../../benches/decision_measure.inc
.endc
.end
