* culvet_startup: kick control from a VREF1 sense, a headroom canary, and loop_ok
.subckt culvet_startup G VM VREF1 VREF2 ARM DIS KB LOOP_OK VCCD VDD VSS

* arming edge: ARM rises with VDD or when PD falls
XCARM ARM K sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 80 fF lifts K well past the KB threshold
XMDIS K DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; disarm, long for low leakage at ff and 70 C
XMLK K VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off-state keeper, pA

* latch: while kicking, a copy of the kicked mirror current holds K high
* VM is the mirror's own source rail, so the copy tracks the mirror even when its header limits the current.
XMLA KX KB VM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLB K G KX2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four 0.42/8 in series copy about 1/1200 of the kick current; the copy is the knob for the VREF1 trip
XMLC KX2 G KX3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLD KX3 G KX4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLE KX4 G KX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release: VREF1 sense in series with a VREF2 sense
* The kick lifts VREF1 to its plateau within a few microseconds while VREF2 still
* charges, so VREF1 alone would release the kick with VREF2 near 30 % and leave
* M5C starved. XMT reads VREF2 itself, so a replica with an unloaded VREF2R
* releases as soon as it gets there. A sense on MID would need a W/L near 2000,
* because MID sits at half of VREF2 and lags it while the diodes are still off.
XMT K VREF2 KS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; W/L 30 against the latch copy: releases with VREF2 at 0.91 of final at ss, 0 C, 1.5 V, codes 8/8, and the tail of the kick lifts it to 0.97, because the core alone cannot lift VREF2 afterwards. The trip is fixed, so 1.95 V and TRIM2 code 0 leave VREF2 about 15 % high
XMS KS VREF1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16 ; W/L 256 against the four-device copy, trips near 0.8 of final VREF1 with XMT open

* headroom canary: a mirror copy into three stacked diodes needs more supply than
* the VREF2 branch, so Z rises while a VDD dip still leaves the outputs usable
XMCA H3 G VM VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 ; IA/16, 0.4 nA at tt with codes 15/15, and a lower trip for ff, 70 C, 1.5 V
XMCD3 H3 H3 H2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.3 V each at IA/16
XMCD2 H2 H2 H1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCD1 H1 H1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCM Z H1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; canary current pulls Z down against half of it
XMCPS ZP K VM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up off while the kick runs, when the canary sees kick currents
XMCP Z G ZP VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; IA/32
XMZK Z K VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds Z low during the kick, so loop_ok rises with KB
XMCZ Z DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds Z low in power-down, when no copy runs

* dip response
* In a fast dip the loop current and with it both canary branches collapse, and
* at ss and 0 C they move Z by well under 0.1 V in 20 us. XCH drops H1 with VDD,
* which turns XMCM off, and XMD dumps the charge that XCM kept at the old supply
* into Z. Neither draws static current.
XCH VDD H1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF, couples H1 down by about 0.4 V in a 0.6 V dip
XMDC M M VDD M sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low-threshold diode, so M sits within about 10 mV of VDD; XCM follows VDD up but not down; n-well on M
XCM M VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 50 fF, ten times Z
XMDS MS DIS M M sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off in power-down, so the low-threshold XMD leaks into Z only through a stack
XMD Z VDD MS M sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; low threshold, so a 0.6 V dip at ss and 0 C turns it on; 0.3 nA of leakage at ff and 70 C against the nA of XMCM there; n-well on M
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
CWKS KS VSS 1f
CWM M VSS 1f
CWMS MS VSS 0.5f
.ends culvet_startup
