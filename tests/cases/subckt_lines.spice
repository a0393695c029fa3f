* subckt_lines.spice    .subckt lines in the forms that the port reader meets
.subckt plain A B
+ X VDD VSS
m0 X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.SUBCKT upper A X VDD VSS
.ends
.subckt twice A X VDD VSS
.ends
.subckt twice X A VDD VSS
.ends
