* culvet_seq_ana: wake-up sequencer in d_cosim between analog nets, with transistor output buffers
* VCCD is the switched rail of culvet_seqpwr and PD its SLEEP.
* The deck defines the model culvet_seq_vvp (d_cosim, simulation="ivlng").

* output buffer, two inverters on VCCD
.subckt culvet_seq_buf IN OUT VCCD VSS
XMP1 MID IN VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 OUT MID VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
CWMID MID VSS 0.5f
.ends culvet_seq_buf

.subckt culvet_seq_ana VCCD VSS PD CLK TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3
+ LOOP_OK VREF_RDY BOOST_EN REPLICA_EN T1Q_0 T1Q_1 T1Q_2 T1Q_3 T2Q_0 T2Q_1 T2Q_2 T2Q_3
+ params: vccd=1.8

* input thresholds
* Both thresholds sit at half supply. Between two thresholds adc_bridge
* gives X, and Icarus would take 0 to X and X to 1 as two rising edges.
.model culvet_seq_in adc_bridge in_low={0.5*vccd} in_high={0.5*vccd}
+ rise_delay=100p fall_delay=100p
.model culvet_seq_out dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd}
+ input_load=1f t_rise=200p t_fall=200p

* inputs
AIN [%vd(PD VSS) %vd(CLK VSS) %vd(LOOP_OK VSS)
+ %vd(TRIM1_3 VSS) %vd(TRIM1_2 VSS) %vd(TRIM1_1 VSS) %vd(TRIM1_0 VSS)
+ %vd(TRIM2_3 VSS) %vd(TRIM2_2 VSS) %vd(TRIM2_1 VSS) %vd(TRIM2_0 VSS)]
+ [pd_bit clk_bit loop_bit trim1_bit3 trim1_bit2 trim1_bit1 trim1_bit0
+ trim2_bit3 trim2_bit2 trim2_bit1 trim2_bit0] culvet_seq_in

* sequencer
* The first node of each list is the most significant bit of the wrapper's
* vector, so both lists follow culvet_seq_cosim's concatenation order.
ASEQ [pd_bit clk_bit loop_bit trim1_bit3 trim1_bit2 trim1_bit1 trim1_bit0
+ trim2_bit3 trim2_bit2 trim2_bit1 trim2_bit0]
+ [rdy_bit replica_bit boost_bit t1q_bit3 t1q_bit2 t1q_bit1 t1q_bit0
+ t2q_bit3 t2q_bit2 t2q_bit1 t2q_bit0] culvet_seq_vvp

* outputs
AOUT [rdy_bit replica_bit boost_bit t1q_bit3 t1q_bit2 t1q_bit1 t1q_bit0
+ t2q_bit3 t2q_bit2 t2q_bit1 t2q_bit0]
+ [%vd(rdy_raw VSS) %vd(replica_raw VSS) %vd(boost_raw VSS)
+ %vd(t1q_raw3 VSS) %vd(t1q_raw2 VSS) %vd(t1q_raw1 VSS) %vd(t1q_raw0 VSS)
+ %vd(t2q_raw3 VSS) %vd(t2q_raw2 VSS) %vd(t2q_raw1 VSS) %vd(t2q_raw0 VSS)] culvet_seq_out

* buffers
XBRDY rdy_raw VREF_RDY VCCD VSS culvet_seq_buf
XBREP replica_raw REPLICA_EN VCCD VSS culvet_seq_buf
XBBST boost_raw BOOST_EN VCCD VSS culvet_seq_buf
XBT13 t1q_raw3 T1Q_3 VCCD VSS culvet_seq_buf
XBT12 t1q_raw2 T1Q_2 VCCD VSS culvet_seq_buf
XBT11 t1q_raw1 T1Q_1 VCCD VSS culvet_seq_buf
XBT10 t1q_raw0 T1Q_0 VCCD VSS culvet_seq_buf
XBT23 t2q_raw3 T2Q_3 VCCD VSS culvet_seq_buf
XBT22 t2q_raw2 T2Q_2 VCCD VSS culvet_seq_buf
XBT21 t2q_raw1 T2Q_1 VCCD VSS culvet_seq_buf
XBT20 t2q_raw0 T2Q_0 VCCD VSS culvet_seq_buf
.ends culvet_seq_ana
