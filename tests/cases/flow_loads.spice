* Sequencer outputs into a two-level macro, for the load tracer of the flow bench
.subckt culvet_seq_ana VCCD VSS PD CLK TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3
+ LOOP_OK VREF_RDY BOOST_EN REPLICA_EN T1Q_0 T1Q_1 T1Q_2 T1Q_3 T2Q_0 T2Q_1 T2Q_2 T2Q_3
+ params: vccd=1.8
XBUF VREF_RDY VCCD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=100
.ends culvet_seq_ana

.subckt shifter IN OUT VCCD VSS
XN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ; two copies
XP1 OUT IN VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=1
CW IN VSS 2f
.ends shifter

.subckt macro REN BEN T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 VCCD VSS
XREN REN RENH VCCD VSS shifter
XBEN BJH BEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20
CT1 T1_0 T1_1 1p
CT2 T1_2 VSS 1p
CT3 T1_3 VSS 1p
CT4 T2_0 VSS 1p
CT5 T2_1 VSS 1p
CT6 T2_2 VSS 1p
CT7 T2_3 VSS 1p
.ends macro

xdut ren ben t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 vccd 0 macro
xseq vccd 0 pd clk trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ loop_ok vref_rdy ben ren t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 culvet_seq_ana vccd={vccd}
crdy vref_rdy 0 20f
