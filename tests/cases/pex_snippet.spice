* a hand-written piece of an extracted netlist (Magic's format) for the routing-capacitance reader
.subckt obtau inp inn outp outn vdd vss
C0 xxs1_v1p vss 100f
C1 xxs1_v1n vss 80f
C2 xxs1_v1p xxs1_v1n 10f
C3 xxs1_v2p vdd 0.2p
C4 o1p o1n 30f
C5 o1p vss 40f
C6 o1n m1_20_30# 20f
C7 outp vss 50f
C8 outn outp 5f
C9 xxs2_v1p o1p 7f
C10 inp vss 99f
.ends
