* a_one has 1 level and b_two 2, so levels = 2 with the greater last
.SUBCKT a_one A A_N Y Y_N VBN VDD VSS
MP0 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP1 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN0 Y_N A TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN1 Y A_N TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN2 TAIL VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
.ENDS

.SUBCKT b_two A A_N C C_N Y Y_N VBN VDD VSS
MP0 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP1 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN0 T VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
MN1 L C T VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN2 Y_N C_N T VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN3 Y_N A L VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN4 Y A_N L VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
.ENDS
