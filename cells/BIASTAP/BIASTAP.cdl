* BIASTAP: ties the isolated p-well to VPW and the NWell to VNW; it holds no device
.SUBCKT BIASTAP VDD VSS VNW VPW
*.PININFO VDD:B VSS:B VNW:B VPW:B
.ENDS
