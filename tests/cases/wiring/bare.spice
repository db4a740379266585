* tolsar_core, extracted by Magic
.subckt tolsar_core inp inn clk outp outn pd pdshare ishare vref vdd vss
X0 xcomparator_firstp inp xcomparator_common xcomparator_common sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.35u
X1 xcomparator_firstn inp cap_cmim l=2u w=2u
Rfloat0 net_n29_95_1_43 0 1e15
.ends tolsar_core
