power by block, known currents
.csparam supply=1.2
.csparam reference=1.1
.subckt standin vdd vref
.include power_blocks.inc
* The logic draws 60 uA before 1.5 us and 20 uA after, so that the window of 750 to
* 2250 ns reads 40 uA and a window taken from a wrong end reads otherwise.
vmeter_xlogic_vdd vdd vdd_xlogic 0
ilogic vdd_xlogic 0 pwl(0 60u 1.5u 60u 1.50001u 20u)
.ends
vvdd vdd 0 1.2
vvref vref 0 1.1
xadc vdd vref standin
.control
tran 10n 2300n
let power_from = 750e-9
let power_to = 2250e-9
.include ../../benches/power_measure.inc
.endc
.end
