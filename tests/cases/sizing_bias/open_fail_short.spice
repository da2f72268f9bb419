* XTAIL has no bulk
.SUBCKT cell BIAS VDD VSS
XTAIL OUT BIAS VSS sg13_lv_nmos
.ENDS
