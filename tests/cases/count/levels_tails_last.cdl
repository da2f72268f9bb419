* Two stages on one cell: the first tail in the file carries 1 level and the
* second 2, so the cell has 2 levels.
.SUBCKT tails_last A A_N C C_N Y Y_N Z Z_N VBN VDD VSS
MN0 A1 VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
MN1 Z_N Y A1 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN2 Z Y_N A1 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MP0 Z VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP1 Z_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN3 B1 VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
MN4 L C B1 VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN5 Y_N C_N B1 VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=1
MN6 Y_N A L VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN7 Y A_N L VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MP2 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP3 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
.ENDS
