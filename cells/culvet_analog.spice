* culvet_analog: core, start-up, power-down and boost replica
.subckt culvet_analog PD REN BEN T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 VREF1 VREF2 LOOP_OK VCCD VDD VSS
XPD PD PDH PDBH G VB VREF1 MID VREF2 VCCD VDD VSS culvet_pd
XCORE T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 PDH KB G VDDM VB VREF1 MID VREF2 VCCD VDD VSS culvet_core
XSTART G VDDM VREF1 VREF2 PDBH PDH KB LOOP_OK VCCD VDD VSS culvet_startup
XBOOST REN BEN T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 KBR GR VDDR VREF1 VREF2 VREF1R VREF2R REH REBH VCCD VDD VSS culvet_boost
XSTARTR GR VDDR VREF1R VREF2R REH REBH KBR LOOP_OKR VCCD VDD VSS culvet_startup

* wire
CWVREF1 VREF1 VSS 20f
CWVREF2 VREF2 VSS 20f
CWLOOPOK LOOP_OK VSS 5f
.ends culvet_analog
