# =============================================================================
# layout.mk                            drawn converter core
# =============================================================================

PYTHON_EXE    ?= python3
CORE_GDS      := build/gds/core.gds
CORE_PNG      := doc/core_layout.png

.PHONY: layout layout-plot

# -----------------------------------------------------------------------------
# Core GDS from the layout script
# -----------------------------------------------------------------------------
layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/core.py $@

# -----------------------------------------------------------------------------
# Picture for the documents
# -----------------------------------------------------------------------------
layout-plot: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) $(CORE_PNG)
