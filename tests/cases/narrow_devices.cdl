* narrow_devices.cdl    devices narrower than a contact, in series and beside wide ones
.SUBCKT narrow_devices A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 m A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP0 m A VDD VDD sg13_lv_pmos m=1 w=0.20u l=0.13u ng=1
MN1 k m VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.36u ng=1
MN2 Y m k VSS sg13_lv_nmos m=1 w=0.15u l=0.36u ng=1
MP1 j m VDD VDD sg13_lv_pmos m=1 w=0.20u l=0.36u ng=1
MP2 Y m j VDD sg13_lv_pmos m=1 w=0.20u l=0.36u ng=1
MN3 z Y VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MP3 z Y VDD VDD sg13_lv_pmos m=1 w=0.25u l=0.13u ng=1
MN4 Y z VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
.ENDS
