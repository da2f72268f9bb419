.SUBCKT fallback_buf A A_N Y Y_N VBN VDD VSS
MP0 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP1 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN0 Y_N A TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN1 Y A_N TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN2 TAIL VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
.ENDS
