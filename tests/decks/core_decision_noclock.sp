decision measurement, noclock
.include core_decision_outputs.inc
.param clocked=0

.control
.include ../../benches/decision_measure.inc
.endc
.end
