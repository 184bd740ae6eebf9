* DFFR_X1: rising-edge D flip-flop with active-low RESET_B, Q and QN; NMOS bodies on VPW, PMOS bodies on VNW
.SUBCKT DFFR_X1 D CLK RESET_B Q QN VDD VSS VNW VPW
*.PININFO D:I CLK:I RESET_B:I Q:O QN:O VDD:B VSS:B VNW:B VPW:B
* clock buffers
MN0 clkn CLK VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN1 clkn CLK VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP0 clkn CLK VDD VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP1 clkn CLK VDD VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN2 clkp clkn VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP2 clkp clkn VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* data input, a NAND of D and RESET_B whose stack node RESET_B also holds high
MN3 dm RESET_B VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN4 m1 D dm VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 dm RESET_B VDD VNW sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP4 m1 D VDD VNW sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
MP5 m1 RESET_B VDD VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master gate, open while CLK is low
MN6 m2 clkn m1 VPW sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP6 m2 clkp m1 VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master inverter
MN10 m3 m2 VSS VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP10 m3 m2 VDD VNW sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* master keeper, an inverter and a gate open while CLK is high
MN9 mk m3 VSS VPW sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP9 mk m3 VDD VNW sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN8 mk clkp m2 VPW sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP8 mk clkn m2 VNW sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* master reset
MP7 m2 RESET_B VDD VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* slave driver and slave gate, open while CLK is high
MN11 m4 m3 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP11 m4 m3 VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN12 s1 clkp m4 VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP12 s1 clkn m4 VNW sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* slave inverter
MN16 s2 s1 VSS VPW sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP16 s2 s1 VDD VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* slave keeper, an inverter and a gate open while CLK is low
MN15 sk s2 VSS VPW sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP15 sk s2 VDD VNW sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN14 sk clkn s1 VPW sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP14 sk clkp s1 VNW sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* slave reset
MP13 s1 RESET_B VDD VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* outputs
MN17 Q s1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP17 Q s1 VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN18 qb s1 VSS VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP18 qb s1 VDD VNW sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN19 QN qb VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP19 QN qb VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
