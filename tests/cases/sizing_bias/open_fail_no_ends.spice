* the subcircuit has no end
.SUBCKT cell BIAS VDD VSS
XTAIL OUT BIAS VSS VSS sg13_lv_nmos m=1 w=1.60u l=1.000u ng=1
