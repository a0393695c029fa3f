* ted_dfrbp_1_split_column.cdl    column 0 with its NMOS and PMOS in two sections
.SUBCKT split A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* ----------------------------------------------------------------------------
* First
* ----------------------------------------------------------------------------
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* ----------------------------------------------------------------------------
* Second
* ----------------------------------------------------------------------------
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
.ENDS
