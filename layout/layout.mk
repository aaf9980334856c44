# Core layout, drawn by Magic from the kit's device generators

MAGIC ?= magic
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-figure clean-layout

layout: build/gds/culvet_core.gds

# Magic exits 0 after an error in its script, so the old GDS goes first.
build/gds/culvet_core.gds: layout/culvet_core.tcl layout/layout.mk
	@mkdir -p build/gds build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/culvet_core.tcl > build/layout/culvet_core.log 2>&1 \
	    || { tail -n 20 build/layout/culvet_core.log; exit 1; }
	@test -s $@

# The committed plot in doc/figures is remade by hand after a layout change.
layout-figure: build/gds/culvet_core.gds
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=build/gds/culvet_core.gds \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/figures/culvet_core_layout.png

signoff: layout

clean-layout:
	rm -rf build/gds build/layout
