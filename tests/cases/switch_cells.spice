* Ideal cells for the characteriser's tests: switches to the rails through resistors

.model chirb_switch sw vt=0.6 vh=0.001 ron=1m roff=1e15

* Y follows A: up through 10 k, down through 5 k; 5 fF on A
.subckt RCBUF A Y VDD VSS VNW VPW
sup vdd up a vss chirb_switch
rup up y 10k
sdown y down vdd a chirb_switch
rdown down vss 5k
cin a vss 5f
.ends

* Y follows A, but rises through 10 k with B high and through 20 k with B low
.subckt SIDEBUF A B Y VDD VSS VNW VPW
sfast vdd n1 a vss chirb_switch
sfastb n1 n2 b vss chirb_switch
rfast n2 y 10k
sslow vdd n3 a vss chirb_switch
sslowb n3 n4 vdd b chirb_switch
rslow n4 y 20k
sdown y down vdd a chirb_switch
rdown down vss 5k
.ends

* the same with the two resistors exchanged, so that B low is the faster state
.subckt SIDEBUF2 A B Y VDD VSS VNW VPW
sfast vdd n1 a vss chirb_switch
sfastb n1 n2 b vss chirb_switch
rfast n2 y 20k
sslow vdd n3 a vss chirb_switch
sslowb n3 n4 vdd b chirb_switch
rslow n4 y 10k
sdown y down vdd a chirb_switch
rdown down vss 5k
.ends

* a tie cell: Y held at VDD through 1 k, and 1 Meg from VDD to VSS, 1.44 uW at 1.2 V
.subckt TIEUP Y VDD VSS VNW VPW
rup vdd y 1k
rleak vdd vss 1meg
.ends

* the same held at VSS
.subckt TIEDOWN Y VDD VSS VNW VPW
rdown y vss 1k
rleak vdd vss 1meg
.ends

* X = S ? A1 : A0. With S low X rises through 10 k with A1 high and through 20 k with A1 low, and falls
* through 5 k; with S high it rises through 30 k and falls through 15 k; 5 fF on S
.subckt SWMUX A0 A1 S X VDD VSS VNW VPW
slow0 vdd p1 vdd s chirb_switch
shigh0 p1 p2 a0 vss chirb_switch
sfast p2 p3 a1 vss chirb_switch
rfast p3 x 10k
sslow p2 p4 vdd a1 chirb_switch
rslow p4 x 20k
slow1 x d1 vdd a0 chirb_switch
slow2 d1 d2 vdd s chirb_switch
rdown0 d2 vss 5k
shigh1 vdd q1 s vss chirb_switch
shigh2 q1 q2 a1 vss chirb_switch
rup1 q2 x 30k
slow3 x e1 vdd a1 chirb_switch
shigh3 e1 e2 s vss chirb_switch
rdown1 e2 vss 15k
cin s vss 5f
.ends

* the same with the two resistors of A0's rise exchanged, so that A1 low is the faster state
.subckt SWMUX2 A0 A1 S X VDD VSS VNW VPW
slow0 vdd p1 vdd s chirb_switch
shigh0 p1 p2 a0 vss chirb_switch
sfast p2 p3 a1 vss chirb_switch
rfast p3 x 20k
sslow p2 p4 vdd a1 chirb_switch
rslow p4 x 10k
slow1 x d1 vdd a0 chirb_switch
slow2 d1 d2 vdd s chirb_switch
rdown0 d2 vss 5k
shigh1 vdd q1 s vss chirb_switch
shigh2 q1 q2 a1 vss chirb_switch
rup1 q2 x 30k
slow3 x e1 vdd a1 chirb_switch
shigh3 e1 e2 s vss chirb_switch
rdown1 e2 vss 15k
cin s vss 5f
.ends
