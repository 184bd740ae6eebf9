* MUX2_X1: X = S ? A1 : A0, NMOS bodies on VPW, PMOS bodies on VNW
.SUBCKT MUX2_X1 A0 A1 S X VDD VSS VNW VPW
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B VNW:B VPW:B
* select inverter
MN0 sn S VSS VPW sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP0 sn S VDD VNW sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
* A0 onto qn while S is low
MN1 n0 A0 VSS VPW sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MN2 qn sn n0 VPW sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP1 n1 A0 VDD VNW sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MP2 qn S n1 VNW sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
* A1 onto qn while S is high
MN3 n2 A1 VSS VPW sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MN4 qn S n2 VPW sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MP3 n3 A1 VDD VNW sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MP4 qn sn n3 VNW sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
* output inverter
MN5 X qn VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP5 X qn VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
