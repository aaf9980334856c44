* culvet_lvlshift: VCCD to VDD level shifter, cross-coupled, no static current
.subckt culvet_lvlshift IN OUT OUTB VCCD VDD VSS

* input inverter on VCCD
XMIP INB IN VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs, strong enough to flip the latch at VCCD 1.6 V against VDD 1.95 V
XMNA OUTB IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB OUT INB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled loads, long to keep the off leakage low at ff and 70 C
XMPA OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends culvet_lvlshift
