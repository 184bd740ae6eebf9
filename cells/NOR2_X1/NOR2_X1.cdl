* NOR2_X1: Y = !(A | B), NMOS bodies on VPW, PMOS bodies on VNW
.SUBCKT NOR2_X1 A B Y VDD VSS VNW VPW
*.PININFO A:I B:I Y:O VDD:B VSS:B VNW:B VPW:B
MN0 Y A VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN1 Y B VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP0 n1 A VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B n1 VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
