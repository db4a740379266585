.include tolsar_bias.spice
.include tolsar_comparator.spice

.subckt tolsar_core inp inn clk outp outn pd vref vdd vss
xbias pd vbp vref vdd vss tolsar_bias
xcomparator inp inn clk outp outn vbp vref vdd vss tolsar_comparator
.ends tolsar_core
