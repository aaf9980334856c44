# Sequencer through the stock OpenROAD flow, outside sign-off, into build/flow/

FLOW_RUN := build/flow
FLOW_CELLS := culvet_lvlshift culvet_core culvet_startup culvet_pd culvet_boost

.PHONY: flow clean-flow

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

clean-flow:
	rm -rf $(FLOW_RUN)
