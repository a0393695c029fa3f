* sections_small.cdl    three ruled sections of a latch, placed as blocks
.SUBCKT sections_small D G RESET_B Q VDD VSS
*.PININFO D:I G:I RESET_B:I Q:O VDD:B VSS:B
MN9 q_b Q VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1

* -----------------------------------------------------------------------------
* Clock phase
* -----------------------------------------------------------------------------

MN0 g_b G VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 g_b G VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1

* -----------------------------------------------------------------------------
* Latch
* -----------------------------------------------------------------------------

MN1 D G m VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 D g_b m VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2 y m n2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 n2 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 y m VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP3 y RESET_B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN4 m g_b k VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN5 k y VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP4 m G h VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP5 h y VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1

* -----------------------------------------------------------------------------
* Output
* -----------------------------------------------------------------------------

MN6 Q y VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP6 Q y VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP9 q_b Q VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS
