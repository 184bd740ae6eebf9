* CLKBUF_X8: Y = A through a two-finger inverter and an eight-finger inverter, NMOS bodies on VPW, PMOS bodies on VNW
.SUBCKT CLKBUF_X8 A Y VDD VSS VNW VPW
*.PININFO A:I Y:O VDD:B VSS:B VNW:B VPW:B
MN0 n1 A VSS VPW sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN1 n1 A VSS VPW sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MP0 n1 A VDD VNW sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP1 n1 A VDD VNW sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2 Y n1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN3 Y n1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN4 Y n1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN5 Y n1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN6 Y n1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN7 Y n1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN8 Y n1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN9 Y n1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP2 Y n1 VDD VNW sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP3 Y n1 VDD VNW sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP4 Y n1 VDD VNW sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP5 Y n1 VDD VNW sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP6 Y n1 VDD VNW sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP7 Y n1 VDD VNW sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP8 Y n1 VDD VNW sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
MP9 Y n1 VDD VNW sg13_lv_pmos m=1 w=980.00n l=130.00n ng=1
.ENDS
