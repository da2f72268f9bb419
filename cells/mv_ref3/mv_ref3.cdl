************************************************************************
* Library Name: zrs
* Cell Name:    mv_ref3
* View Name:    schematic
************************************************************************

.SUBCKT mv_ref3 V1 V2 V3 VBN VDD VSS
*.PININFO VBN:I V1:O V2:O V3:O VDD:B VSS:B
MP0 V1 VSS VDD V1 sg13_lv_pmos m=1 w=820.00n l=1.000u ng=2
MP1 V1 VSS VDD V1 sg13_lv_pmos m=1 w=820.00n l=1.000u ng=2
MP2 V1 VSS VDD V1 sg13_lv_pmos m=1 w=820.00n l=1.000u ng=2
MP3 V2 VSS VDD V2 sg13_lv_pmos m=1 w=820.00n l=1.000u ng=2
MP4 V2 VSS VDD V2 sg13_lv_pmos m=1 w=820.00n l=1.000u ng=2
MP5 V2 VSS VDD V2 sg13_lv_pmos m=1 w=820.00n l=1.000u ng=2
MP6 V3 VSS VDD V3 sg13_lv_pmos m=1 w=820.00n l=1.000u ng=2
MP7 V3 VSS VDD V3 sg13_lv_pmos m=1 w=820.00n l=1.000u ng=2
MP8 V3 VSS VDD V3 sg13_lv_pmos m=1 w=820.00n l=1.000u ng=2
MN0 V1 VDD TAIL1 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN1 TAIL1 VBN VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN2 V2 VDD TAIL2 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN3 V2 VDD TAIL2 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN4 V2 VDD TAIL2 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN5 TAIL2 VBN VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN6 TAIL2 VBN VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN7 TAIL2 VBN VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN8 V3 VDD TAIL3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN9 V3 VDD TAIL3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN10 V3 VDD TAIL3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN11 V3 VDD TAIL3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN12 V3 VDD TAIL3 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN13 TAIL3 VBN VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN14 TAIL3 VBN VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN15 TAIL3 VBN VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN16 TAIL3 VBN VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
MN17 TAIL3 VBN VSS VSS sg13_lv_nmos m=1 w=690.00n l=2.000u ng=1
.ENDS
