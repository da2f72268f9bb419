* the tail is named XTAIL2, not XTAIL
.SUBCKT cell BIAS VDD VSS
XLOAD OUT VSS VDD VDD sg13_lv_pmos m=1 w=520.00n l=500.00n ng=1
XTAIL2 OUT BIAS VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
.ENDS
