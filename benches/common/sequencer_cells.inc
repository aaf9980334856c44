* Culvet wake-up sequencer on the kit's cells, on its switched rail
* Include it after macro.inc. The deck supplies the net vccd_seq, so that the
* sequencer's own current can be read apart from the analog blocks'.
.include $ROOT/build/seq/culvet_seq_cells.spice
.include $ROOT/cells/culvet_seqpwr.spice

xseq vseq 0 sleep clks loop_ok trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ seq_rdy seq_ren seq_ben seq_t1_0 seq_t1_1 seq_t1_2 seq_t1_3 seq_t2_0 seq_t2_1 seq_t2_2 seq_t2_3 culvet_seq_cells

xseqpwr pd clk seq_rdy seq_ren seq_ben seq_t1_0 seq_t1_1 seq_t1_2 seq_t1_3 seq_t2_0 seq_t2_1 seq_t2_2 seq_t2_3
+ vref_rdy ren ben t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 sleep clks vseq vccd_seq 0 culvet_seqpwr

* next-stage load on VREF_RDY
crdy vref_rdy 0 20f
