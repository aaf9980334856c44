* Culvet wake-up sequencer in d_cosim with its output buffers, on its switched rail
* Include it after macro.inc. Mismatch draws follow the order of the kit
* devices, so the buffers and the isolation must come after the macro and its
* loads to leave the macro the same die as in a deck without the sequencer.
.include $ROOT/benches/common/seq.inc
.include $ROOT/cells/culvet_seqpwr.spice
.model culvet_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/culvet_seq.vvp"] delay=1n

xseq vseq 0 sleep clks trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ loop_ok seq_rdy seq_ben seq_ren seq_t1_0 seq_t1_1 seq_t1_2 seq_t1_3 seq_t2_0 seq_t2_1 seq_t2_2 seq_t2_3
+ culvet_seq_ana vccd={vccd}

xseqpwr pd clk seq_rdy seq_ren seq_ben seq_t1_0 seq_t1_1 seq_t1_2 seq_t1_3 seq_t2_0 seq_t2_1 seq_t2_2 seq_t2_3
+ vref_rdy ren ben t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 sleep clks vseq vccd 0 culvet_seqpwr

* next-stage load on VREF_RDY
crdy vref_rdy 0 20f
