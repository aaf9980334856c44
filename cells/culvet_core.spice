* culvet_core: subthreshold loop M1 to M7B with the TRIM1 and TRIM2 arrays
* A group of equal devices is one kit instance with m and mult set alike, so the
* group draws one mismatch value of the size that many parallel units would give.
.subckt culvet_core T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 PDH KB G VDDM VB VREF1 MID VREF2 VCCD VDD VSS

* mirror header
XMHC VDDM PDH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; caps the loop near 1 uA, which removes the second, high-current operating point; off in power-down

* mirror, unit 1/2, sources on VDDM
XM1 G G VDDM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 ; IA, four times the stack current, which lifts VREF1 at zero TC to about 0.29 V
XM2 VB G VDDM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 mult=48 ; 1.5 IA into M4/M6; the stack current sets the VB time constant
XM3 VREF2 G VDDM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 ; fixed half of N = 0.5 at code 8, which keeps the most-current code under the limit
XM3T0 D2_0 G VDDM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; TRIM2 segments, 1, 2, 4 and 8 units
XM3T1 D2_1 G VDDM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XM3T2 D2_2 G VDDM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XM3T3 D2_3 G VDDM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8

* kick, on while culvet_startup holds KB low
XKDP KD KB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; kick driver, keeps the XMK gate off the sense node
XKDN KD KB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK G KD SK1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four thick L = 20 um in series hold the kick near 100 nA, so the trip comes before a large overshoot
XMK2 SK1 KD SK2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3 SK2 KD SK3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4 SK3 KD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2K KL G VDDM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 ; a third more stack current during the kick, so VREF1 keeps up with VREF2
XSWK VB KB KL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3K KL2 G VDDM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 ; doubles the VREF2 charge at code 8 during the kick, so VREF2 reaches its final value before the loop_ok deadline
XSWK2 VREF2 KB KL2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; opens on release, because after it VREF2 moves by only about 40 mV/ms

* IA sink
XM5 X5 VREF1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 m=6 mult=6 ; W/L 44 keeps IA near 4 nA at tt with the larger stack share
XM5C G VREF2 X5 VSS sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 m=6 mult=6 ; cascode on VREF2 holds M5 near 0.3 V of drain voltage, so its DIBL no longer follows VDD

* thin diode, unit 0.42/8, in its own p-well with the body on VREF1
XM4 VB VB VREF1 VREF1 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24 mult=24 ; base of 24 units, so code 0 still draws 0.6 of the best code's stack current
XM4T0 D1_0 VB VREF1 VREF1 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TRIM1 segments 1, 2, 4 and 8 units, a narrow range with fine steps
XM4T1 D1_1 VB VREF1 VREF1 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XM4T2 D1_2 VB VREF1 VREF1 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XM4T3 D1_3 VB VREF1 VREF1 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8

* thick-oxide device, two L = 20 um in series for L = 40 um
XM6A VREF1 VB S6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.8 l=14 ad=2.552 as=2.552 pd=18.18 ps=18.18 m=2 mult=2 ; 493 um2 like the first core, at the higher density that the faster VB needs
XM6B S6 VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.8 l=14 ad=2.552 as=2.552 pd=18.18 ps=18.18 m=2 mult=2

* VREF2 diodes, same unit as M5 at half its width, so that VGS7 tracks VREF1 at N = 0.5
XM7A VREF2 VREF2 MID MID sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 m=3 mult=3 ; own p-well, body on MID
XM7B MID MID VSS VSS sky130_fd_pr__nfet_01v8 w=7.4 l=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 m=3 mult=3

* trim level shifters, VCCD codes to VDD selects
XLS1_0 T1_0 S1_0 S1B_0 VCCD VDD VSS culvet_lvlshift
XLS1_1 T1_1 S1_1 S1B_1 VCCD VDD VSS culvet_lvlshift
XLS1_2 T1_2 S1_2 S1B_2 VCCD VDD VSS culvet_lvlshift
XLS1_3 T1_3 S1_3 S1B_3 VCCD VDD VSS culvet_lvlshift
XLS2_0 T2_0 S2_0 S2B_0 VCCD VDD VSS culvet_lvlshift
XLS2_1 T2_1 S2_1 S2B_1 VCCD VDD VSS culvet_lvlshift
XLS2_2 T2_2 S2_2 S2B_2 VCCD VDD VSS culvet_lvlshift
XLS2_3 T2_3 S2_3 S2B_3 VCCD VDD VSS culvet_lvlshift

* TRIM1 transmission gates, segment drain to VB
XT1N_0 D1_0 S1_0 VB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nA through the switch, so sized for leakage
XT1P_0 D1_0 S1B_0 VB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1N_1 D1_1 S1_1 VB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P_1 D1_1 S1B_1 VB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1N_2 D1_2 S1_2 VB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P_2 D1_2 S1B_2 VB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1N_3 D1_3 S1_3 VB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P_3 D1_3 S1B_3 VB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIM2 transmission gates, segment drain to VREF2
XT2N_0 D2_0 S2_0 VREF2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P_0 D2_0 S2B_0 VREF2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N_1 D2_1 S2_1 VREF2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P_1 D2_1 S2B_1 VREF2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N_2 D2_2 S2_2 VREF2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P_2 D2_2 S2B_2 VREF2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N_3 D2_3 S2_3 VREF2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P_3 D2_3 S2B_3 VREF2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends culvet_core
