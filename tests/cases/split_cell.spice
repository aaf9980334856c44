* Two leaves on VDD, one on a supply of its own, and a wire capacitor
.subckt pair IN OUT VCCD VDD VSS
XA IN MID VCCD VDD VSS stage
XB MID OUT
+ VCCD VDD VSS stage gain=2
XC OUT VDDX VSS tap
CW OUT VSS 1f
.ends pair

.subckt stage A B VCCD VDD VSS params: gain=1
XN B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends stage
