* leaf_gates.cdl    small gates whose leaves are checked by brute force
.SUBCKT leaf_nand3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MN1 n1 B n2 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MN2 n2 C VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MP2 Y C VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
.ENDS
.SUBCKT leaf_aoi21 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MN0 Y A1 n1 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MN1 n1 A2 VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MN2 Y B VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MP0 p1 A1 VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP1 p1 A2 VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
MP2 Y B p1 VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
.ENDS
.SUBCKT leaf_tgate D G G_N Y VDD VSS
*.PININFO D:I G:I G_N:I Y:O VDD:B VSS:B
MN0 Y G D VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP0 Y G_N D VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MN1 Y G_N VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
.ENDS
