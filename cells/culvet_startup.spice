* culvet_startup: kick control from a VREF1 sense, a headroom canary, and loop_ok
.subckt culvet_startup G VM VREF1 ARM DIS KB LOOP_OK VCCD VDD VSS

* arming edge: ARM rises with VDD or when PD falls
XCARM ARM K sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 80 fF lifts K well past the KB threshold
XMDIS K DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; disarm, long for low leakage at ff and 70 C
XMLK K VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off-state keeper, pA

* latch: while kicking, a copy of the kicked mirror current holds K high
* VM is the mirror's own source rail, so the copy tracks the mirror even when its header limits the current.
XMLA KX KB VM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLB K G KX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1/300 of the kick current sets the trip against XMS

* VREF1 sense, discharges K once VREF1 is near final
XMS K VREF1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 ; W/L 64 against the latch copy; at ss_cold VREF1 still overshoots to about 127 % of final before the kick releases

* headroom canary: a mirror copy into three stacked diodes needs more supply than
* the VREF2 branch, so Z rises while a VDD dip still leaves the outputs usable
XMCA H3 G VM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 ; IA/4, strong enough to move Z within a 20 us dip
XMCD3 H3 H3 H2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.35 V each at IA/4, which trips at 1.23 V at ff and 70 C and 1.09 V at ss and 0 C at the best codes
XMCD2 H2 H2 H1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCD1 H1 H1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCM Z H1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; canary current pulls Z down against half of it
XMCP Z G VM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 ; IA/8
XMCZ Z DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds Z low in power-down, when no copy runs
XMZP ZB Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZN ZB Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick select and headroom, all at VDD level
XMI1P KB K VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crossover current while K moves slowly
XMI1N KB K VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong, puts the KB threshold near 0.5 V
XMI2P OKB KB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND of KB and ZB: loop_ok needs the kick off and headroom
XMI2Q OKB ZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N OKB KB N2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2M N2 ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4P OK OKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4N OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off in power-down, long for leakage at ff and 70 C

* loop_ok to VCCD through a cross-coupled latch
* A VDD-level gate on a VCCD PMOS leaks whenever VDD sits below VCCD, so only
* NMOS gates see the VDD domain here.
XMLNA LA OK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; flips the latch at VDD 1.5 V against VCCD 1.95 V
XMLNB LB OKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPA LA LB VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLPB LB LA VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VDD loss
* Without VDD the latch would hold its last state, so a VCCD inverter on VDD
* itself forces loop_ok low once VDD falls below about 0.5 V.
XMVP VL VDD VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, pA at VDD 1.5 V and VCCD 1.95 V
XMVN VL VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVO LB VL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
XMI3P LOOP_OK LA VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N LOOP_OK LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire
CWK K VSS 2f
CWKX KX VSS 1f
CWKB KB VSS 1f
CWOKB OKB VSS 1f
CWOK OK VSS 1f
CWLA LA VSS 1f
CWLB LB VSS 1f
CWVL VL VSS 0.5f
CWZ Z VSS 1f
CWZB ZB VSS 1f
CWH3 H3 VSS 1f
.ends culvet_startup
