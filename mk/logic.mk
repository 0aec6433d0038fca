# =============================================================================
# logic.mk                             control logic synthesis and bench
# =============================================================================

PDK_ROOT      ?= /opt/pdk
STDCELL_DIR   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB   := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice
PYTHON        ?= python3

CTRL_RTL      := rtl/ctrl.sv
CTRL_BUILD    := build/ctrl
LOGIC_BUILD   := build/logic
LOGIC_TB      := tests/logic/kit_cells.sv tests/logic/ctrl_model.sv $(CTRL_RTL) \
                 tests/logic/ctrl_tb.sv

.PHONY: ctrl logic-bench

# -----------------------------------------------------------------------------
# Synthesis to kit cells
# -----------------------------------------------------------------------------
ctrl: $(CTRL_BUILD)/ctrl.spice

$(CTRL_BUILD)/ctrl.json: $(CTRL_RTL) tools/ctrl_synth.tcl
	@mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp STDCELL_LIB=$(STDCELL_LIB) OUT=$@ \
	  yosys -q -l $(CTRL_BUILD)/yosys.log -c tools/ctrl_synth.tcl

$(CTRL_BUILD)/ctrl.spice: $(CTRL_BUILD)/ctrl.json tools/ctrl_spice.py
	$(PYTHON) tools/ctrl_spice.py $< $(STDCELL_SPICE) $@

# -----------------------------------------------------------------------------
# Self-checking bench and reset test
# -----------------------------------------------------------------------------
# The figures are printed only when the bench ran to its end, so their absence
# fails the target.
logic-bench:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -o $(LOGIC_BUILD)/ctrl_tb.vvp $(LOGIC_TB)
	@vvp -n $(LOGIC_BUILD)/ctrl_tb.vvp > $(LOGIC_BUILD)/ctrl_tb.log
	@grep -E '^(failures|unknown_outputs) = [0-9]+$$' $(LOGIC_BUILD)/ctrl_tb.log > $(LOGIC_BUILD)/figures.txt
	@test $$(wc -l < $(LOGIC_BUILD)/figures.txt) -eq 2
	@grep -E '^(FAIL|UNKNOWN)' $(LOGIC_BUILD)/ctrl_tb.log >&2 || true
	@cat $(LOGIC_BUILD)/figures.txt
