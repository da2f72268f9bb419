* A CMOS inverter has no tail, so the count fails.
.SUBCKT no_tail A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
