* Two stages on one cell: the first tail in the file carries 2 levels and the
* second 1, so the cell has 2 levels.
.SUBCKT tails_first A A_N C C_N Y Y_N Z Z_N VBN VDD VSS
MN0 T1 VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
MN1 L C T1 VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN2 Y_N C_N T1 VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN3 Y_N A L VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN4 Y A_N L VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MP0 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP1 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN5 T2 VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
MN6 Z_N Y T2 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN7 Z Y_N T2 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MP2 Z VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP3 Z_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
.ENDS
