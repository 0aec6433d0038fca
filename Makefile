# =============================================================================
# Makefile                              Pyrtic build and checks
# =============================================================================

CONFIG  := signoff/pyrtic.toml
SIGNOFF ?= signoff

.PHONY: all test signoff pending count

all: ctrl count

include mk/logic.mk

# 2 ns conversion at typical
count: ctrl
	$(SIGNOFF) sim $(CONFIG) delay_2ns --corner tt --samples 0 | grep -o "count=[0-9]*"

# what CI runs
test: ctrl logic-bench signoff

signoff: ctrl
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending
