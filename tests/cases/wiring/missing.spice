* tolsar_core, extracted by Magic
.subckt tolsar_core inp inn clk outp outn pd pdshare ishare vref vdd vss
X0 xcomparator_firstp inp xcomparator_common xcomparator_common sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.35u
X1 xcomparator_firstn inp cap_cmim l=2u w=2u
Cw0 vss xcomparator_firstp 10f
Cw1 xcomparator_firstp xcomparator_firstn 2e-15
Cw2 clk xcomparator_firstp 5e-16
Cw3 xcomparator_firstn vss 1.1e-14
Cw4 xcomparator_holdp vss 1.5e-14
Cw5 vdd xcomparator_holdn 1.53e-14
Cw6 xcomparator_latchp vss 2e-14
Cw7 clk xcomparator_latchp 1.01e-15
Cw8 xcomparator_latchn xcomparator_latchp 3e-15
Cw9 xcomparator_latchn vss 1.92e-14
Cw10 xcomparator_latchn clk 1.8e-15
Cw11 xcomparator_fallenp vss 8e-15
Cw12 vss xcomparator_fallenn 8e-15
Cw13 xcomparator_stackp vdd 5e-15
Cw14 xcomparator_stackn vdd 5e-15
Cw15 outp vss 1e-14
Cw16 vss outn 1e-14
Cw17 xcomparator_common vref 3e-14
Cw20 xcomparator_reset vss 1e-14
Cw21 xcomparator_reset__1 vss 2e-15
Cw22 xcomparator_reset xcomparator_reset__1 1e-15
Cw23 xcomparator_foot vss 6e-15
Cw24 inp vss 6e-15
Cw25 vss inn 6.1e-15
Rfloat0 net_n29_95_1_43 0 1e15
.ends tolsar_core
