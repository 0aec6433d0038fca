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

KIT_VERILOG   := $(STDCELL_DIR)/verilog
GATE_BUILD    := $(LOGIC_BUILD)/gate
GATE_NETLIST  := $(GATE_BUILD)/flow/results/ihp-sg13g2/ctrl/base/1_2_yosys.v
GATE_TB       := $(GATE_BUILD)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v \
                 tests/logic/ctrl_model.sv $(GATE_NETLIST) tests/logic/ctrl_tb.sv \
                 tests/logic/kept_cells_sdf.sv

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
# The bench runs on the RTL, then on the flow's synthesised netlist. The
# figures add up both runs and are printed only when each run reached its
# end, so their absence fails the target.
logic-bench:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -o $(LOGIC_BUILD)/ctrl_tb.vvp $(LOGIC_TB)
	@vvp -n $(LOGIC_BUILD)/ctrl_tb.vvp > $(LOGIC_BUILD)/ctrl_tb.log
	@rm -rf $(GATE_BUILD)
	@mkdir -p $(GATE_BUILD)
	@flow/run.sh --work $(GATE_BUILD)/flow synth > $(GATE_BUILD)/synth.log 2>&1 || \
	  { tail -n 20 $(GATE_BUILD)/synth.log >&2; exit 1; }
	@$(PYTHON) tools/kit_models.py $(KIT_VERILOG)/sg13g2_stdcell.v $(GATE_BUILD)/sg13g2_stdcell.v
	@iverilog -g2012 -gspecify -DKEPT_CELLS_SDF='"tests/logic/kept_cells.sdf"' \
	  -o $(GATE_BUILD)/ctrl_tb.vvp $(GATE_TB) 2> $(GATE_BUILD)/iverilog.log || \
	  { grep -v 'Timing checks are not supported' $(GATE_BUILD)/iverilog.log >&2; exit 1; }
	@vvp -n $(GATE_BUILD)/ctrl_tb.vvp > $(GATE_BUILD)/ctrl_tb.log
	@! grep '^SDF' $(GATE_BUILD)/ctrl_tb.log >&2
	@for run in rtl gate; do \
	  log=$(LOGIC_BUILD)/ctrl_tb.log; [ $$run = rtl ] || log=$(GATE_BUILD)/ctrl_tb.log; \
	  for name in failures unknown_outputs; do \
	    test $$(grep -cE "^$$name = [0-9]+$$" $$log) -eq 1 || \
	      { echo "logic-bench: $$run run gave no $$name" >&2; exit 1; }; \
	  done; \
	  grep -E '^(FAIL|UNKNOWN)' $$log | sed "s/^/$$run: /" >&2 || true; \
	done
	@cat $(LOGIC_BUILD)/ctrl_tb.log $(GATE_BUILD)/ctrl_tb.log | \
	  awk '/^(failures|unknown_outputs) = [0-9]+$$/ { sum[$$1] += $$3 } \
	       END { print "failures = " sum["failures"]; print "unknown_outputs = " sum["unknown_outputs"] }' \
	  > $(LOGIC_BUILD)/figures.txt
	@cat $(LOGIC_BUILD)/figures.txt

# -----------------------------------------------------------------------------
# Event order on kit transistors, outside CI
# -----------------------------------------------------------------------------
# The kept order and capture cells at tt, ss_cold and ff_hot, one ngspice run
# each (make -j2 runs two at once).
ORDER_BUILD   := build/order
ORDER_DECK    := tests/logic/kept_cells_order.sp
ORDER_CORNERS := tt ss_cold ff_hot
ORDER_SED_tt      :=
ORDER_SED_ss_cold := -e 's/mos_tt/mos_ss/' -e 's/^\.temp 27/.temp -40/' -e 's/^\.param vdd=1.2/.param vdd=1.08/'
ORDER_SED_ff_hot  := -e 's/mos_tt/mos_ff/' -e 's/^\.temp 27/.temp 85/' -e 's/^\.param vdd=1.2/.param vdd=1.32/'

.PHONY: order-cells

order-cells: $(foreach corner,$(ORDER_CORNERS),$(ORDER_BUILD)/$(corner).log)
	@grep -H '^\(order\|window\)' $^

$(ORDER_BUILD)/%.log: $(ORDER_DECK)
	@mkdir -p $(ORDER_BUILD)
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(ORDER_BUILD)/
	@sed -e '' $(ORDER_SED_$*) $(ORDER_DECK) > $(ORDER_BUILD)/$*.sp
	@cd $(ORDER_BUILD) && PDK=ihp-sg13g2 ngspice -b $*.sp > $*.log 2>&1
	@grep -q '^window' $@ || { tail -n 20 $@ >&2; exit 1; }
