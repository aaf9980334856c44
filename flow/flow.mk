# Sequencer through the stock OpenROAD flow, outside sign-off, into build/flow/

FLOW_RUN := build/flow
FLOW_CELLS := culvet_lvlshift culvet_core culvet_startup culvet_pd culvet_boost culvet_seqhdr culvet_iso culvet_isoh

SEQ_BUILD := build/seq
SEQ_ROUTED := $(FLOW_RUN)/work/results/sky130hd/culvet_seq/base/6_final.v
HD_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

.PHONY: flow seq-cells clean-flow

# Outside sign-off the loads come from the schematics, so the drawn core's
# wiring is left out.
flow:
	rm -rf $(FLOW_RUN)
	@mkdir -p $(FLOW_RUN)
	cat $(FLOW_CELLS:%=cells/%.spice) > $(FLOW_RUN)/cells.spice
	@start=$$(date +%s); \
	SIGNOFF_DIR=$(abspath $(FLOW_RUN)) SIGNOFF_NETLIST=$(abspath $(FLOW_RUN))/cells.spice \
	    $(PYTHON) benches/flow.py > $(FLOW_RUN)/figures.txt; status=$$?; \
	cat $(FLOW_RUN)/figures.txt; \
	echo "flow: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# The routed sequencer on the kit's transistor netlists, for the power-down
# and switched-rail benches
seq-cells: $(SEQ_BUILD)/culvet_seq_cells.spice

$(SEQ_BUILD)/culvet_seq_cells.spice: rtl/culvet_seq.sv $(wildcard flow/*) $(FLOW_CELLS:%=cells/%.spice) \
        benches/flow.py benches/common/macro.inc benches/common/sequencer.inc scripts/seq_netlist.py
	$(MAKE) --no-print-directory flow
	rm -rf $(SEQ_BUILD)
	@mkdir -p $(SEQ_BUILD)
	yosys -q -p "read_liberty -lib $(HD_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; read_verilog $(SEQ_ROUTED); write_json $(SEQ_BUILD)/culvet_seq.json"
	$(PYTHON) scripts/seq_netlist.py $(SEQ_BUILD)/culvet_seq.json $(HD_CELLS)/spice/sky130_fd_sc_hd.spice $@

clean-flow:
	rm -rf $(FLOW_RUN) $(SEQ_BUILD)
