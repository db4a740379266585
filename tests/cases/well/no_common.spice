* tolsar_core, extracted by Magic
.subckt tolsar_core inp inn clk outp outn pd pdshare ishare vref vdd vss
X0 xcomparator_firstp inp tail tail sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.35u
.ends tolsar_core
