* leaf_stacked_wide.cdl    two series gates whose poly pads find a single row
.SUBCKT leaf_stacked_wide A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MP0 Y A p1 VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
.ENDS
