* ISOCAP: NWell column over nBuLay that closes the ring at a row end; it holds no device
.SUBCKT ISOCAP VDD VSS VNW
*.PININFO VDD:B VSS:B VNW:B
.ENDS
