# =============================================================================
# flow.mk                              ctrl through the stock OpenROAD flow
# =============================================================================

FLOW_BUILD    := build/flow

.PHONY: flow flow-bench flow-tests

# -----------------------------------------------------------------------------
# Flow run and figures
# -----------------------------------------------------------------------------
flow:
	flow/run.sh

# The bench starts from an empty build/flow, so its figures belong to the
# sources as they are.
flow-bench:
	@rm -rf $(FLOW_BUILD)
	@mkdir -p $(FLOW_BUILD)
	@flow/run.sh > $(FLOW_BUILD)/run.log 2>&1 || \
	  { tail -n 30 $(FLOW_BUILD)/run.log >&2; exit 1; }
	@$(PYTHON) flow/report.py $(FLOW_BUILD)

# -----------------------------------------------------------------------------
# Report parser tests
# -----------------------------------------------------------------------------
flow-tests:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/flow
