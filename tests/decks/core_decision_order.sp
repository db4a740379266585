decision measurement, order
.include core_decision_outputs.inc
.param order=1

.control
.include ../../benches/decision_measure.inc
.endc
.end
