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
