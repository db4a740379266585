.include tolsar_bias.spice
.include tolsar_comparator.spice

* pdshare and ishare serve a second channel's comparator. Alone, the core takes
* pdshare high and ishare on vss.
.subckt tolsar_core inp inn clk outp outn pd pdshare ishare vref vdd vss
xbias pd pdshare ibias ishare vref vdd vss tolsar_bias
xcomparator inp inn clk outp outn pd ibias vref vdd vss tolsar_comparator
.ends tolsar_core
