* culvet_boost: replica of the core at 32 times its width, joined to VREF1 and VREF2 while BEN is high
.subckt culvet_boost REN BEN T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 KBR GR VDDR VREF1 VREF2 VREF1R VREF2R REH REBH VCCD VDD VSS

* enables
XLSREN REN REH REBH VCCD VDD VSS culvet_lvlshift
XLSBEN BEN BJH BJBH VCCD VDD VSS culvet_lvlshift
XMHDR VDDR REBH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 ; 32 copies of the core header: switches the replica off and caps its current, which removes its high-current operating point
XMOFF GR REH VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror gate to the switched rail, never to VDD
XMOFFVB VBR REBH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica nodes to ground while off, so it restarts from zero every time
XMOFFR1 VREF1R REBH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFMID MIDR REBH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFR2 VREF2R REBH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror, 32 times each core group; m keeps the unit geometry, mult scales the mismatch as for that many copies
XM1R GR GR VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1024 mult=1024
XM2R VBR GR VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1536 mult=1536
XM3R VREF2R GR VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=256 mult=256
XM3RT0 D2R_0 GR VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XM3RT1 D2R_1 GR VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
XM3RT2 D2R_2 GR VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128 mult=128
XM3RT3 D2R_3 GR VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=256 mult=256

* kick copies
XKDPR KDR KBR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 32 kick chains
XKDNR KDR KBR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKR GR KDR SKR1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
XMKR2 SKR1 KDR SKR2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
XMKR3 SKR2 KDR SKR3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
XMKR4 SKR3 KDR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
XM2KR KLR GR VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=512 mult=512
XSWKR VBR KBR KLR VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XM3KR KL2R GR VDDR VDDR sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=512 mult=512 ; VREF2 kick leg, 32 times the core's
XSWK2R VREF2R KBR KL2R VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

* loop devices
XM5R X5R VREF1R VSS VSS sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 m=192 mult=192
XM5CR GR VREF2R X5R VSS sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 m=192 mult=192
XM4R VBR VBR VREF1R VREF1R sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=768 mult=768
XM4RT0 D1R_0 VBR VREF1R VREF1R sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
XM4RT1 D1R_1 VBR VREF1R VREF1R sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64
XM4RT2 D1R_2 VBR VREF1R VREF1R sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128
XM4RT3 D1R_3 VBR VREF1R VREF1R sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=256 mult=256
XM6RA VREF1R VBR S6R VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.8 l=14 ad=2.552 as=2.552 pd=18.18 ps=18.18 m=64 mult=64
XM6RB S6R VBR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.8 l=14 ad=2.552 as=2.552 pd=18.18 ps=18.18 m=64 mult=64
XM7AR VREF2R VREF2R MIDR MIDR sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 m=96 mult=96
XM7BR MIDR MIDR VSS VSS sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 m=96 mult=96

* trim copies on the same codes
XLS1_0 T1_0 S1_0 S1B_0 VCCD VDD VSS culvet_lvlshift
XLS1_1 T1_1 S1_1 S1B_1 VCCD VDD VSS culvet_lvlshift
XLS1_2 T1_2 S1_2 S1B_2 VCCD VDD VSS culvet_lvlshift
XLS1_3 T1_3 S1_3 S1B_3 VCCD VDD VSS culvet_lvlshift
XLS2_0 T2_0 S2_0 S2B_0 VCCD VDD VSS culvet_lvlshift
XLS2_1 T2_1 S2_1 S2B_1 VCCD VDD VSS culvet_lvlshift
XLS2_2 T2_2 S2_2 S2B_2 VCCD VDD VSS culvet_lvlshift
XLS2_3 T2_3 S2_3 S2B_3 VCCD VDD VSS culvet_lvlshift
XT1N_0 D1R_0 S1_0 VBR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 ; four times the core switch for the larger current
XT1P_0 D1R_0 S1B_0 VBR VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT1N_1 D1R_1 S1_1 VBR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT1P_1 D1R_1 S1B_1 VBR VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT1N_2 D1R_2 S1_2 VBR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT1P_2 D1R_2 S1B_2 VBR VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT1N_3 D1R_3 S1_3 VBR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT1P_3 D1R_3 S1B_3 VBR VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT2N_0 D2R_0 S2_0 VREF2R VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT2P_0 D2R_0 S2B_0 VREF2R VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT2N_1 D2R_1 S2_1 VREF2R VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT2P_1 D2R_1 S2B_1 VREF2R VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT2N_2 D2R_2 S2_2 VREF2R VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT2P_2 D2R_2 S2B_2 VREF2R VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT2N_3 D2R_3 S2_3 VREF2R VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XT2P_3 D2R_3 S2B_3 VREF2R VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4

* deep n-well junctions, wells tied to their p-well bodies as in the core
XDS4R VSS VREF1R sky130_fd_pr__model__parasitic__diode_ps2dn area=13600 perim=480
XDS7R VSS MIDR sky130_fd_pr__model__parasitic__diode_ps2dn area=3700 perim=245

* join switches
XJ1N VREF1R BJH VREF1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 32 times IA with under 1 mV drop
XJ1P VREF1R BJBH VREF1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; body on the fixed n-well: on the switched rail it would forward-bias to VREF1 while the replica is off
XJ2N VREF2R BJH VREF2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ2P VREF2R BJBH VREF2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire
CWGR GR VSS 60f
CWVDDR VDDR VSS 20f
CWVBR VBR VSS 30f
CWVREF1R VREF1R VSS 30f
CWVREF2R VREF2R VSS 30f
CWMIDR MIDR VSS 15f
CWS6R S6R VSS 5f
CWX5R X5R VSS 5f
CWKLR KLR VSS 10f
CWKDR KDR VSS 3f
CWBJH BJH VSS 3f
CWBJBH BJBH VSS 3f
.ends culvet_boost
