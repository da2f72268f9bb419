************************************************************************
* Library Name: zrs
* Cell Name:    scl_cmp_msb
* View Name:    schematic
************************************************************************

.SUBCKT scl_cmp_msb VI VI_N Y Y_N S S_N VBN VDD VSS
*.PININFO VI:I VI_N:I VBN:I Y:O Y_N:O S:O S_N:O VDD:B VSS:B
MN0 DI VI TI VSS sg13_lv_nmos m=1 w=4.00u l=4.000u ng=1
MN1 DN VI_N TI VSS sg13_lv_nmos m=1 w=4.00u l=4.000u ng=1
MN2 TI VBN VSS VSS sg13_lv_nmos m=1 w=800.00n l=1.000u ng=1
MP0 DI DI VDD VDD sg13_lv_pmos m=1 w=3.33u l=1.000u ng=1
MP1 DN DN VDD VDD sg13_lv_pmos m=1 w=3.33u l=1.000u ng=1
MP2 DI DN VDD VDD sg13_lv_pmos m=1 w=2.67u l=1.000u ng=1
MP3 DN DI VDD VDD sg13_lv_pmos m=1 w=2.67u l=1.000u ng=1
MN3 GN DI TG VSS sg13_lv_nmos m=1 w=8.00u l=2.000u ng=1
MN4 G DN TG VSS sg13_lv_nmos m=1 w=8.00u l=2.000u ng=1
MN5 TG VBN VSS VSS sg13_lv_nmos m=1 w=800.00n l=1.000u ng=1
MP4 GN VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=2.500u ng=1
MP5 G VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=2.500u ng=1
MN6 Z_N G TY VSS sg13_lv_nmos m=1 w=4.00u l=500.00n ng=1
MN7 Z GN TY VSS sg13_lv_nmos m=1 w=4.00u l=500.00n ng=1
MN8 TY VBN VSS VSS sg13_lv_nmos m=1 w=1.68u l=1.000u ng=1
MP6 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP7 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP8 Z VSS Y VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MP9 Z_N VSS Y_N VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN9 VDD Z S VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN10 VDD Z_N S_N VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN11 S VBN VSS VSS sg13_lv_nmos m=1 w=400.00n l=1.000u ng=1
MN12 S_N VBN VSS VSS sg13_lv_nmos m=1 w=400.00n l=1.000u ng=1
.ENDS
