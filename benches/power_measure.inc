* POWER BY BLOCK
* Included in .control after a transient. The bench's copy of the top level meters
* each block's supply pins (adc::meter_supplies), and the deck sets power_from and
* power_to, the conversions' window, and the csparams supply and reference. Each
* figure is the block's mean power from that supply over the window, in uW.
meas tran isampler_p avg v.xadc.vmeter_xsample_p_vdd#branch from=$&power_from to=$&power_to
meas tran isampler_n avg v.xadc.vmeter_xsample_n_vdd#branch from=$&power_from to=$&power_to
meas tran iarray avg v.xadc.vmeter_xdac_vref#branch from=$&power_from to=$&power_to
meas tran icore_vdd avg v.xadc.vmeter_xcore_vdd#branch from=$&power_from to=$&power_to
meas tran icore_vref avg v.xadc.vmeter_xcore_vref#branch from=$&power_from to=$&power_to
meas tran ilogic avg v.xadc.vmeter_xlogic_vdd#branch from=$&power_from to=$&power_to
let power_sampler_uw = 1e6*supply*(isampler_p + isampler_n)
let power_array_uw = 1e6*reference*iarray
let power_core_vdd_uw = 1e6*supply*icore_vdd
let power_core_vref_uw = 1e6*reference*icore_vref
let power_logic_uw = 1e6*supply*ilogic
print power_sampler_uw power_array_uw power_core_vdd_uw power_core_vref_uw power_logic_uw
