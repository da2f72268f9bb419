************************************************************************
* Library Name: zrs
* Cell Name:    scl_ao21n
* View Name:    schematic
************************************************************************

* Y = A + B !C in two stages. The first stage forms P = B !C with C on its lower
* level, and the second forms Y = A + P with P on its lower level. Both lower
* levels take their gates from in-cell source followers.
.SUBCKT scl_ao21n A A_N B B_N C C_N Y Y_N VBN VDD VSS
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I VBN:I Y:O Y_N:O VDD:B VSS:B
* first stage: P = B !C
MP0 P VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP1 P_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN0 P_N B CL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN1 P B_N CL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN2 CL CF_N T1 VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN3 P CF T1 VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN4 T1 VBN VSS VSS sg13_lv_nmos m=1 w=1.80u l=1.000u ng=1
* followers of C and C_N
MN5 VDD C CF VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN6 VDD C_N CF_N VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN7 CF VBN VSS VSS sg13_lv_nmos m=1 w=400.00n l=2.000u ng=1
MN8 CF_N VBN VSS VSS sg13_lv_nmos m=1 w=400.00n l=2.000u ng=1
* second stage: Y = A + P
MP2 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP3 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN9 Y_N A M VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN10 Y A_N M VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN11 Y_N PF T2 VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN12 M PF_N T2 VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
* MN13 sets the output swing. It is given as the two 0.955 um fingers that the layout
* draws, because a finger that narrow carries about 3 % less current per um than one
* device of the whole width. Both tails are wider than the replica tail because they
* sit near 0.30 V.
MN13 T2 VBN VSS VSS sg13_lv_nmos m=1 w=1.91u l=1.000u ng=2
* followers of P and P_N
MN14 VDD P PF VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN15 VDD P_N PF_N VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN16 PF VBN VSS VSS sg13_lv_nmos m=1 w=400.00n l=2.000u ng=1
MN17 PF_N VBN VSS VSS sg13_lv_nmos m=1 w=400.00n l=2.000u ng=1
.ENDS
