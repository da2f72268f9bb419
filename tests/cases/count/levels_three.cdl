* C switches on the tail node T, B on L1 and A on L2, so Y sits three
* channels above the tail and levels = 3.
.SUBCKT three_level A A_N B B_N C C_N Y Y_N VBN VDD VSS
MP0 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP1 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN0 T VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
MN1 L1 C T VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN2 Y_N C_N T VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN3 L2 B L1 VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN4 Y_N B_N L1 VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN5 Y A L2 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN6 Y_N A_N L2 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
.ENDS
