# =============================================================================
# model.mk                             converter model, tests and records
# =============================================================================

.PHONY: model-tests model-ratio

# -----------------------------------------------------------------------------
# Known-answer and parse tests
# -----------------------------------------------------------------------------
model-tests:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/model

# -----------------------------------------------------------------------------
# Fine ratio through the model at tt, for the fine-tap fault
# -----------------------------------------------------------------------------
model-ratio: layout
	$(PYTHON) model/ratio_check.py

# -----------------------------------------------------------------------------
# Records: corners, supply and temperature
# -----------------------------------------------------------------------------
.PHONY: model-sweep

# One point at a time, because each runs two block decks at once.
model-sweep: ctrl layout
	$(PYTHON) tools/model_sweep.py --jobs 1
