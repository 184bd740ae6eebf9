* DFFR_X1: rising-edge D flip-flop with active-low RESET_B, Q and QN; NMOS bodies on VPW, PMOS bodies on VNW
* clkn and clkp buffer CLK; the master (m1, m2) is open while CLK is low and the slave (s1, s2)
* while it is high; RESET_B low forces m2 and s1 high, so Q falls and QN rises in either clock phase
.SUBCKT DFFR_X1 D CLK RESET_B Q QN VDD VSS VNW VPW
*.PININFO D:I CLK:I RESET_B:I Q:O QN:O VDD:B VSS:B VNW:B VPW:B
* clock buffers
MN0 clkn CLK VSS VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 clkn CLK VDD VNW sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 clkp clkn VSS VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 clkp clkn VDD VNW sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* master input gate, open while CLK is low
MN2 m1 clkn D VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 m1 clkp D VNW sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* master NAND with RESET_B
MN3 m2 m1 mn3 VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MN4 mn3 RESET_B VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP3 m2 m1 VDD VNW sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP4 m2 RESET_B VDD VNW sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* master keeper, a clocked inverter driven while CLK is high
MN5 m1 clkp mn5 VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN6 mn5 m2 VSS VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP5 m1 clkn mp5 VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP6 mp5 m2 VDD VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* slave input gate, open while CLK is high
MN7 s1 clkp m2 VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP7 s1 clkn m2 VNW sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* slave inverter
MN8 s2 s1 VSS VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP8 s2 s1 VDD VNW sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* slave keeper, a clocked NAND of s2 and RESET_B driven while CLK is low
MN9 s1 clkn sn9 VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN10 sn9 s2 sn10 VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN11 sn10 RESET_B VSS VPW sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 s1 clkp sp9 VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP10 sp9 s2 VDD VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP11 sp9 RESET_B VDD VNW sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* outputs
MN12 Q s1 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP12 Q s1 VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN13 QN s2 VSS VPW sg13_lv_nmos m=1 w=570.00n l=130.00n ng=1
MP13 QN s2 VDD VNW sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
