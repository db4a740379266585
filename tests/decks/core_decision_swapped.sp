decision measurement, swapped
.include core_decision_outputs.inc
.param ramp_upper=0.4n ramp_lower=0.5n

.control
.include ../../benches/decision_measure.inc
.endc
.end
