* MUX2_X1: X = S ? A1 : A0, NMOS bodies on VPW, PMOS bodies on VNW
.SUBCKT MUX2_X1 A0 A1 S X VDD VSS VNW VPW
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B VNW:B VPW:B
* select inverter
MN0 sn S VSS VPW sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP0 sn S VDD VNW sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
* input inverters
MN1 a0n A0 VSS VPW sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP1 a0n A0 VDD VNW sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MN2 a1n A1 VSS VPW sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP2 a1n A1 VDD VNW sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
* transmission gates onto xn, A0's while S is low and A1's while S is high
MN3 xn sn a0n VPW sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP3 xn S a0n VNW sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MN4 xn S a1n VPW sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP4 xn sn a1n VNW sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
* output inverter
MN5 X xn VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP5 X xn VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
