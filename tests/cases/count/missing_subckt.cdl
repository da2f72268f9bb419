* X0 on line 3 calls a subcircuit that no netlist defines, so the read fails there.
.SUBCKT missing_subckt A A_N Y Y_N VBN VDD VSS
X0 A A_N Y Y_N VBN VDD VSS no_such_cell
.ENDS
