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

# The kit's PCells write a fixed-name script into TMPDIR, so two builds side by
# side (a fault's copy, a fresh clone) each get a folder of their own.
$(CORE_GDS): layout/core.py
	@mkdir -p $(dir $@) build/tmp
	TMPDIR=$(abspath build/tmp) $(PYTHON_EXE) layout/core.py $@

# -----------------------------------------------------------------------------
# Picture for the documents
# -----------------------------------------------------------------------------
layout-plot: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) $(CORE_PNG)
