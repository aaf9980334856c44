# Culvet: build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff pending crossings wakeup-codes wakeup-mismatch clean

all: rtl layout

include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk
include model/model.mk
include scripts/sizing.mk

test: rtl
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole. SIGNOFF OPEN passes while what fails is
# listed in signoff/pending; FAIL and ERROR stop the build.
signoff: rtl seq-cells
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config | tee build/signoff.$$(basename $$config .toml).log || status=1; \
	    tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# The shortest benches at the crossings of the specification's ranges, outside
# CI. Results go to build/crossings/results.md.
crossings: rtl seq-cells
	$(PYTHON) scripts/crossings.py

# Wake-up against the TRIM1 code at tt and ss_cold, for the datasheet, outside
# CI. Results go to build/wakeup_codes/results.md.
wakeup-codes: rtl layout
	$(PYTHON) scripts/wakeup_codes.py

# Ten fixed-seed mismatch samples of the wake-up at ss_cold, outside CI
wakeup-mismatch: rtl layout
	signoff sim signoff/culvet.toml wakeup --corner ss_cold --samples 10 -j 3 --out build/wakeup_mismatch

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^[[:space:]]*$$' signoff/pending

clean: clean-rtl clean-flow
	rm -rf build
