* X0 on line 3 calls its own subcircuit, so the read fails there.
.SUBCKT garbled_recursion A A_N Y Y_N VBN VDD VSS
X0 A A_N M M_N VBN VDD VSS garbled_recursion
MN0 VSS VBN VSS VSS sg13_lv_nmos m=1 w=1.60u l=10.000u ng=1
.ENDS
