* NAND2_X1: Y = !(A1 & A2), NMOS bodies on VPW, PMOS bodies on VNW
.SUBCKT NAND2_X1 A1 A2 Y VDD VSS VNW VPW
*.PININFO A1:I A2:I Y:O VDD:B VSS:B VNW:B VPW:B
MN0 n1 A1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN1 Y A2 n1 VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP0 Y A1 VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y A2 VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
