* BUF_X2: Y = A through an inverter and a two-finger inverter, NMOS bodies on VPW, PMOS bodies on VNW
.SUBCKT BUF_X2 A Y VDD VSS VNW VPW
*.PININFO A:I Y:O VDD:B VSS:B VNW:B VPW:B
MN0 n1 A VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP0 n1 A VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Y n1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN2 Y n1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP1 Y n1 VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y n1 VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
