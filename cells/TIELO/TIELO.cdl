* TIELO: Y = 0 through MN0 to VSS. MP0, gated by Y, holds MN0's gate n1 at VDD, so no gate is tied to a rail. NMOS body on VPW, PMOS body on VNW
.SUBCKT TIELO Y VDD VSS VNW VPW
*.PININFO Y:O VDD:B VSS:B VNW:B VPW:B
MN0 Y n1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP0 n1 Y VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
