************************************************************************
* Library Name: zrs
* Cell Name:    scl_cmp_level
* View Name:    schematic
************************************************************************

.SUBCKT scl_cmp_level VI VI_N RLO RHI S S_N Y Y_N VBN VDD VSS
*.PININFO VI:I VI_N:I RLO:I RHI:I S:I S_N:I VBN:I Y:O Y_N:O VDD:B VSS:B
MN0 TM VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
MN1 CA S_N TM VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN2 CB S TM VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN3 P VI CA VSS sg13_lv_nmos m=1 w=8.00u l=2.000u ng=1
MN4 PN RLO CA VSS sg13_lv_nmos m=1 w=8.00u l=2.000u ng=1
MN5 PN VI_N CB VSS sg13_lv_nmos m=1 w=8.00u l=2.000u ng=1
MN6 P RHI CB VSS sg13_lv_nmos m=1 w=8.00u l=2.000u ng=1
MP0 P VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=1.200u ng=1
MP1 PN VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=1.200u ng=1
MN7 GN P TG VSS sg13_lv_nmos m=1 w=4.00u l=1.000u ng=1
MN8 G PN TG VSS sg13_lv_nmos m=1 w=4.00u l=1.000u ng=1
MN9 TG VBN VSS VSS sg13_lv_nmos m=1 w=800.00n l=1.000u ng=1
MP2 GN VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=2.500u ng=1
MP3 G VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=2.500u ng=1
MN10 Y_N G TY VSS sg13_lv_nmos m=1 w=3.20u l=250.00n ng=1
MN11 Y GN TY VSS sg13_lv_nmos m=1 w=3.20u l=250.00n ng=1
MN12 TY VBN VSS VSS sg13_lv_nmos m=1 w=1.68u l=1.000u ng=1
MP4 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP5 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
.ENDS
