# Real-number model: parameters fitted at every corner, and the long records

MODEL_CORNERS := tt ss_cold ff_hot
MODEL_BUILD := build/model
MODEL_SOURCES := model/culvet_model.sv rtl/culvet_seq.sv
MODEL_SEED ?= 1
MODEL_RUNS ?= 300

# VDD and temperature of each corner, as in the limits
MODEL_VDD_tt := 1.8
MODEL_VDD_ss_cold := 1.5
MODEL_VDD_ff_hot := 1.95
MODEL_TEMP_tt := 27
MODEL_TEMP_ss_cold := 0
MODEL_TEMP_ff_hot := 70

.PHONY: model-params model-trim-table model-wakeup model-records \
        $(MODEL_CORNERS:%=model-fit-%) $(MODEL_CORNERS:%=model-trim-table-%) $(MODEL_CORNERS:%=model-wakeup-%)

# Each corner runs the model bench, which writes its own parameter file.
# Corners run in parallel with make -j3.
model-params: $(MODEL_CORNERS:%=model-fit-%)
	$(PYTHON) model/collect_params.py model/culvet_model_params.svh \
	    $(foreach corner,$(MODEL_CORNERS),$(corner)=$(MODEL_BUILD)/fit/$(corner)/spec/model/$(corner)/culvet_model_params.svh)

$(MODEL_CORNERS:%=model-fit-%): model-fit-%: rtl layout
	rm -rf $(MODEL_BUILD)/fit/$*
	@mkdir -p $(MODEL_BUILD)
	signoff sim signoff/culvet.toml model --corner $* --samples 0 -j 1 --out $(MODEL_BUILD)/fit/$* \
	    > $(MODEL_BUILD)/fit.$*.log 2>&1 || { cat $(MODEL_BUILD)/fit.$*.log; exit 1; }
	@cat $(MODEL_BUILD)/fit.$*.log
	@test -s $(MODEL_BUILD)/fit/$*/spec/model/$*/culvet_model_params.svh

# Records on the committed parameters
model-records: model-trim-table model-wakeup

model-trim-table: $(MODEL_CORNERS:%=model-trim-table-%)

$(MODEL_CORNERS:%=model-trim-table-%): model-trim-table-%:
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -I model -s trim_table_tb -DCULVET_CORNER='"$*"' -P trim_table_tb.VDD=1.8 \
	    -o $(MODEL_BUILD)/trim_table_$*.vvp $(MODEL_SOURCES) model/trim_table_tb.sv
	vvp -n $(MODEL_BUILD)/trim_table_$*.vvp > $(MODEL_BUILD)/trim_table_$*.txt
	@grep -E "^(best|failures)" $(MODEL_BUILD)/trim_table_$*.txt
	@grep -q '^failures 0$$' $(MODEL_BUILD)/trim_table_$*.txt

model-wakeup: $(MODEL_CORNERS:%=model-wakeup-%)

$(MODEL_CORNERS:%=model-wakeup-%): model-wakeup-%:
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -I model -s wakeup_tb -DCULVET_CORNER='"$*"' -P wakeup_tb.VDD=$(MODEL_VDD_$*) \
	    -P wakeup_tb.TEMP=$(MODEL_TEMP_$*) -P wakeup_tb.SEED=$(MODEL_SEED) -P wakeup_tb.RUNS=$(MODEL_RUNS) \
	    -o $(MODEL_BUILD)/wakeup_$*.vvp $(MODEL_SOURCES) model/wakeup_tb.sv
	vvp -n $(MODEL_BUILD)/wakeup_$*.vvp > $(MODEL_BUILD)/wakeup_$*.txt
	@grep -E "^(corner|rises)" $(MODEL_BUILD)/wakeup_$*.txt
	@grep -Eq '^rises [1-9][0-9]* late 0 .* pd_faults 0$$' $(MODEL_BUILD)/wakeup_$*.txt
