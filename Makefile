# =============================================================================
# Makefile                              Pyrtic build and checks
# =============================================================================

CONFIG  := signoff/pyrtic.toml
SIGNOFF ?= signoff

.PHONY: all test tool-tests signoff pending count

all: ctrl layout count

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk

# 2 ns conversion at typical, on the extracted core
# Its own run folder keeps it apart from a sign-off run beside it.
count: ctrl layout
	$(SIGNOFF) sim $(CONFIG) delay_2ns --corner tt --samples 0 --out build/count | grep -o "count=[0-9]*"

# what CI runs
test: ctrl logic-bench flow-tests model-tests tool-tests layout signoff

# tests of the record and plot scripts
tool-tests:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/tools

# Each configuration's last line is its verdict; the target fails unless
# every one ends in SIGNOFF PASS or SIGNOFF OPEN. The core's configuration
# runs beside the whole circuit's on two cores, so that its runs fill the
# cores that the whole circuit's last benches and its faults leave idle; its
# log follows the whole circuit's.
signoff: ctrl layout
	@mkdir -p build
	@$(SIGNOFF) run signoff/core.toml -j 2 > build/signoff-core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff-pyrtic.log; \
	wait $$core; cat build/signoff-core.log; \
	status=0; for name in pyrtic core; do \
	  tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Records outside CI
# -----------------------------------------------------------------------------
.PHONY: crossings sweep-pulse sweep-delay plots

crossings: ctrl layout
	$(PYTHON) tools/crossings.py --jobs 2

# CORNER="tt ss_cold=1.5,1.7" sweeps other corners or widths than the recorded ones
sweep-pulse: ctrl layout
	$(PYTHON) tools/sweep_pulse.py$(foreach corner,$(CORNER), --corner $(corner)) --jobs 2

# the datasheet's delay, supply, temperature and hold-node runs
sweep-delay: ctrl layout
	$(PYTHON) tools/sweep_delay.py --jobs 3

# needs doc/model_transfer.csv from the model, and fails without it
plots: doc/delay_sweep.csv
	$(PYTHON) tools/plots.py
