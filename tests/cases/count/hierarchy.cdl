* Hand count: deep_leaf has 5, deep_mid calls it once and once with m=2, so
* 3 x 5 = 15, and deep_top calls deep_mid twice and holds a MOS capacitor,
* so 2 x 15 + 1 = 31. The callers come before their subcircuits.
.SUBCKT deep_top A A_N Y Y_N VBN VDD VSS
X0 A A_N M M_N VBN VDD VSS deep_mid
X1 M M_N Y Y_N VBN VDD VSS deep_mid
MN0 VSS VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=10.000u ng=1
.ENDS

.SUBCKT deep_mid A A_N Y Y_N VBN VDD VSS
X0 A A_N M M_N VBN VDD VSS deep_leaf
X1 M M_N Y Y_N VBN VDD VSS deep_leaf m=2
.ENDS

.SUBCKT deep_leaf A A_N Y Y_N VBN VDD VSS
MP0 Y VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MP1 Y_N VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
MN0 Y_N A TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN1 Y A_N TAIL VSS sg13_lv_nmos m=1 w=1.60u l=130.00n ng=1
MN2 TAIL VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
.ENDS
