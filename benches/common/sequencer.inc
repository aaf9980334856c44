* Culvet wake-up sequencer in d_cosim with its output buffers
* Include it after macro.inc. Mismatch draws follow the order of the kit
* devices, so the buffers must come after the macro and its loads to leave the
* macro the same die as in a deck without the sequencer.
.include $ROOT/benches/common/seq.inc
.model culvet_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/culvet_seq.vvp"] delay=1n

xseq vccd 0 pd clk trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ loop_ok vref_rdy ben ren t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 culvet_seq_ana vccd={vccd}

* next-stage load on VREF_RDY
crdy vref_rdy 0 20f
