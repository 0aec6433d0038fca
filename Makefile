# =============================================================================
# Makefile                              Pyrtic build and checks
# =============================================================================

CONFIG  := signoff/pyrtic.toml
SIGNOFF ?= signoff

.PHONY: all test signoff pending count

all: ctrl count build/gds/core.gds

include mk/logic.mk
include mk/layout.mk

# 2 ns conversion at typical
count: ctrl
	$(SIGNOFF) sim $(CONFIG) delay_2ns --corner tt --samples 0 | grep -o "count=[0-9]*"

# what CI runs
test: ctrl logic-bench signoff

signoff: ctrl
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Records outside CI
# -----------------------------------------------------------------------------
.PHONY: crossings sweep-pulse

crossings: ctrl
	$(PYTHON) tools/crossings.py --jobs 4

sweep-pulse: ctrl
	$(PYTHON) tools/sweep_pulse.py --corner $(or $(CORNER),tt) --jobs 4
