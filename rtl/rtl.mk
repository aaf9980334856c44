# Wake-up sequencer, compiled for ngspice's d_cosim (simulation="ivlng")

IVERILOG ?= iverilog
RTL_BUILD := build/rtl
RTL_SOURCES := rtl/culvet_seq.sv

# ivlng runs the .vvp file in the libvvp.so that sits beside ivlng.so in
# ngspice's library folder. That runtime refuses a file from another Icarus
# major version, so we check the compiler against it before building.
NGSPICE_LIB ?= $(abspath $(dir $(shell command -v ngspice))../lib/ngspice)

.PHONY: rtl rtl-check clean-rtl

rtl: $(RTL_BUILD)/culvet_seq.vvp

$(RTL_BUILD)/culvet_seq.vvp: $(RTL_SOURCES) rtl/rtl.mk | rtl-check
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s culvet_seq_cosim -o $@ $(RTL_SOURCES)

rtl-check:
	@for file in ivlng.so ivlng.vpi libvvp.so; do \
	    test -f "$(NGSPICE_LIB)/$$file" || { echo "rtl: $(NGSPICE_LIB)/$$file is missing, d_cosim cannot run Icarus"; exit 1; }; \
	done
	@version=$$($(IVERILOG) -V 2>&1 | sed -n 's/^Icarus Verilog version \([0-9]*\.[0-9]*\).*/\1/p'); \
	grep -aqF "$$version (" "$(NGSPICE_LIB)/libvvp.so" || \
	    { echo "rtl: $(IVERILOG) is version $$version, which $(NGSPICE_LIB)/libvvp.so cannot run"; exit 1; }

clean-rtl:
	rm -rf $(RTL_BUILD)

# The sequencer on the kit's transistor netlists, for the power-down bench.
# The flow's own synthesis maps it onto sky130_fd_sc_hd. The output loads
# don't steer that mapping, so the loads file holds none.
SEQ_BUILD := build/seq
HD_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_SYNTH := $(SEQ_BUILD)/work/results/sky130hd/culvet_seq/base/1_2_yosys.v

.PHONY: seq-cells

seq-cells: $(SEQ_BUILD)/culvet_seq_cells.spice

$(SEQ_BUILD)/culvet_seq_cells.spice: $(RTL_SOURCES) flow/config.mk flow/culvet_seq.sdc scripts/seq_netlist.py rtl/rtl.mk
	rm -rf $(SEQ_BUILD)
	@mkdir -p $(SEQ_BUILD)
	echo "# synthesis only: no output loads" > $(SEQ_BUILD)/loads.sdc
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp CULVET_FLOW_LOADS=$(abspath $(SEQ_BUILD))/loads.sdc \
	    make -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(SEQ_BUILD))/work synth \
	    > $(SEQ_BUILD)/synth.log 2>&1 || { tail -n 20 $(SEQ_BUILD)/synth.log; exit 1; }
	yosys -q -p "read_liberty -lib $(HD_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; read_verilog $(SEQ_SYNTH); write_json $(SEQ_BUILD)/culvet_seq.json"
	$(PYTHON) scripts/seq_netlist.py $(SEQ_BUILD)/culvet_seq.json $(HD_CELLS)/spice/sky130_fd_sc_hd.spice $@
