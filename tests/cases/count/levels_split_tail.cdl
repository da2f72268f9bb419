* The tail node is split in two pieces joined by a resistor, as in an RC
* extraction, so the tail feeds nothing and the count fails.
.SUBCKT split_tail A A_N Y Y_N VBN VDD VSS
MP0 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP1 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN0 Y_N A TAIL__1 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN1 Y A_N TAIL__1 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
R0 TAIL TAIL__1 12.5
MN2 TAIL VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
.ENDS
