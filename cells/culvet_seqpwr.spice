* culvet_seqpwr: switched supply of the sequencer and the isolation of its outputs
.subckt culvet_seqpwr PD CLK RDY_IN REN_IN BEN_IN T1_IN_0 T1_IN_1 T1_IN_2 T1_IN_3 T2_IN_0 T2_IN_1 T2_IN_2 T2_IN_3
+ VREF_RDY REN BEN T1Q_0 T1Q_1 T1Q_2 T1Q_3 T2Q_0 T2Q_1 T2Q_2 T2Q_3 SLEEP CLKS VSEQ VCCD VSS
XHDR PD CLK AWAKE SLEEP CLKS VSEQ VCCD VSS culvet_seqhdr

* outputs that reset low
XRDY RDY_IN AWAKE VREF_RDY VCCD VSS culvet_iso
XREN REN_IN AWAKE REN VCCD VSS culvet_iso
XBEN BEN_IN AWAKE BEN VCCD VSS culvet_iso
XT10 T1_IN_0 AWAKE T1Q_0 VCCD VSS culvet_iso
XT11 T1_IN_1 AWAKE T1Q_1 VCCD VSS culvet_iso
XT12 T1_IN_2 AWAKE T1Q_2 VCCD VSS culvet_iso
XT20 T2_IN_0 AWAKE T2Q_0 VCCD VSS culvet_iso
XT21 T2_IN_1 AWAKE T2Q_1 VCCD VSS culvet_iso
XT22 T2_IN_2 AWAKE T2Q_2 VCCD VSS culvet_iso

* code bits that reset high
XT13 T1_IN_3 SLEEP T1Q_3 VCCD VSS culvet_isoh
XT23 T2_IN_3 SLEEP T2Q_3 VCCD VSS culvet_isoh

* wire
* VSEQ runs along the sequencer's rows; AWAKE and SLEEP reach all eleven gates.
CWVSEQ VSEQ VSS 50f
CWAWAKE AWAKE VSS 10f
CWSLEEP SLEEP VSS 10f
.ends culvet_seqpwr
