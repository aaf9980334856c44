* culvet_pd: PD buffer and the switches that hold every branch off
.subckt culvet_pd PD PDH PDBH G VB VREF1 MID VREF2 VCCD VDD VSS

XLSPD PD PDH PDBH VCCD VDD VSS culvet_lvlshift

* mirror gate to VDD
XMPG G PDBH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamps G within a few us

* loop nodes and outputs to ground
XMNVB VB PDH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little into VB in operation
XMNR1 VREF1 PDH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5 pF to ground in about 1 us
XMNMID MID PDH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 VREF2 PDH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire
CWPDH PDH VSS 5f
CWPDBH PDBH VSS 5f
.ends culvet_pd
