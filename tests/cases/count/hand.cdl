* Hand count: pair_follow has 10 transistors (pairs 2, loads 2, tail 1,
* followers with their tails 4, MOS capacitor 1) and two_stage has 10
* (input stage: pairs 2, loads 2, tail 1; gain stage 5). Each has 1 level.
.SUBCKT pair_follow A A_N Y Y_N F F_N VBN VDD VSS
MP0 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP1 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN0 Y_N A TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN1 Y A_N TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN2 TAIL VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
MN3 VDD Y F VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN4 VDD Y_N F_N VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN5 F VBN VSS VSS sg13_lv_nmos m=1 w=400.00n l=2.000u ng=1
MN6 F_N VBN VSS VSS sg13_lv_nmos m=1 w=400.00n l=2.000u ng=1
MN7 VSS VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=10.000u ng=1
.ENDS

.SUBCKT two_stage A A_N Y Y_N VBN VDD VSS
MP0 P VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP1 P_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN0 P_N A T1 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN1 P A_N T1 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN2 T1 VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
MP2 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP3 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN3 Y_N P T2 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN4 Y P_N T2 VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN5 T2 VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
.ENDS
