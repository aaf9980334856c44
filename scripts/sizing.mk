# Candidate sizings of the core on the schematic, outside CI. The table goes
# into doc/design_notes.md; the runs stay in build/sizing/.
.PHONY: sizing

sizing: rtl
	$(PYTHON) scripts/sizing.py $(SIZING)
