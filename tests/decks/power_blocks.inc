* Stand-in blocks for the power measurement, inside a top level with pins vdd and
* vref: each metered pin draws a known current of its own from a resistor.
vmeter_xsample_p_vdd vdd vdd_xsample_p 0
vmeter_xsample_n_vdd vdd vdd_xsample_n 0
vmeter_xdac_vref vref vref_xdac 0
vmeter_xcore_vdd vdd vdd_xcore 0
vmeter_xcore_vref vref vref_xcore 0
rsample_p vdd_xsample_p 0 {1.2/10u}
rsample_n vdd_xsample_n 0 {1.2/20u}
rdac vref_xdac 0 {1.1/30u}
rcore_vdd vdd_xcore 0 {1.2/40u}
rcore_vref vref_xcore 0 {1.1/50u}
