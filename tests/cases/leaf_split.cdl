* leaf_split.cdl    leaves with split gate columns, checked by brute force
.SUBCKT leaf_clocked_inverter A CK CK_N Y VDD VSS
*.PININFO A:I CK:I CK_N:I Y:O VDD:B VSS:B
MN0 Y CK n1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 Y CK_N p1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP1 p1 A VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS
.SUBCKT leaf_latch_core D G G_N Y VDD VSS
*.PININFO D:I G:I G_N:I Y:O VDD:B VSS:B
MN0 D G m VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 D G_N m VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN1 m G_N y VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN2 y Y VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP1 m G z VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2 z Y VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN3 Y m VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 Y m VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS
.SUBCKT leaf_two_clocked D Q G G_N S VDD VSS
*.PININFO D:I Q:I G:I G_N:I S:O VDD:B VSS:B
MN0 S G n1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN1 n1 D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 S G_N p1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP1 p1 D VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN2 S G_N n2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN3 n2 Q VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP2 S G p2 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP3 p2 Q VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
.ENDS
