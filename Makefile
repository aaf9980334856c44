# Culvet: build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff pending crossings clean

all: rtl layout

include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk
include model/model.mk

test: rtl
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole. SIGNOFF OPEN passes while what fails is
# listed in signoff/pending; FAIL and ERROR stop the build.
signoff: rtl
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config | tee build/signoff.$$(basename $$config .toml).log || status=1; \
	    tail -n 1 build/signoff.$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# The shortest benches at the crossings of the specification's ranges, outside
# CI. Results go to build/crossings/results.md.
crossings: rtl
	$(PYTHON) scripts/crossings.py

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^[[:space:]]*$$' signoff/pending

clean: clean-rtl clean-flow
	rm -rf build
