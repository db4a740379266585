* tolsar_comparator, extracted by Magic
.subckt tolsar_comparator inp inn clk outp outn pd ibias vref vdd vss
X0 firstp inp common common sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.35u
C0 firstp vss 12f
C1 firstn vss 12f
C2 holdp vss 0.015p
C3 holdn vss 0.015p
C4 latchp vss 24f
C5 latchn vss 24f
C6 clk latchp 1f
C7 fallenp vss 8f
C8 fallenn vss 8f
C9 stackp vss 5f
C10 stackn vss 5.1f
C11 outp vss 10f
C12 outn vss 10f
C13 common vref 30f
C14 reset vss 12f
C15 foot vss 6f
C16 vtail vref 4f
C17 inp vss 40f
C18 inn vss 36f
.ends tolsar_comparator
