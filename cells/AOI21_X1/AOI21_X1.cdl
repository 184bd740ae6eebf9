* AOI21_X1: Y = !((A1 & A2) | B), NMOS bodies on VPW, PMOS bodies on VNW
.SUBCKT AOI21_X1 A1 A2 B Y VDD VSS VNW VPW
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B VNW:B VPW:B
MN0 Y A1 n1 VPW sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MN1 n1 A2 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN2 Y B VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP0 n0 A1 VDD VNW sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
MP1 n0 A2 VDD VNW sg13_lv_pmos m=1 w=880.00n l=130.00n ng=1
MP2 Y B n0 VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
