* Followers with their tails and no pair: no pair tail, so the count fails.
.SUBCKT followers_only A A_N F F_N VBN VDD VSS
MN0 VDD A F VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN1 VDD A_N F_N VSS sg13_lv_nmos m=1 w=8.00u l=130.00n ng=1
MN2 F VBN VSS VSS sg13_lv_nmos m=1 w=400.00n l=2.000u ng=1
MN3 F_N VBN VSS VSS sg13_lv_nmos m=1 w=400.00n l=2.000u ng=1
.ENDS
