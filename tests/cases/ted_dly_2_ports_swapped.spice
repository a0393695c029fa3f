* ted_dly_2_ports_swapped.spice    ted_dly_2 with X ahead of A on its .subckt line
.subckt ted_dly_2 X A VDD VSS
rpass A X 1k
.ends
