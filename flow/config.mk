# =============================================================================
# config.mk                            ctrl in the stock OpenROAD flow
# =============================================================================

CTRL_FLOW     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_ROOT     := $(patsubst %/,%,$(dir $(CTRL_FLOW)))
PDK_ROOT      ?= /opt/pdk
STDCELL_LIBS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE           = $(CTRL_FLOW)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(STDCELL_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.10

# -----------------------------------------------------------------------------
# Kept cells
# -----------------------------------------------------------------------------
export PRE_FLOORPLAN_TCL  = $(CTRL_FLOW)/keep.tcl

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(CTRL_FLOW)/tracks.tcl
export FASTROUTE_TCL      = $(CTRL_FLOW)/fastroute.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
# Only clk gets a tree. The event clocks must reach their flops through the
# kept delay gates, and a tree on start_evt would take arm_flop off it.
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets \
                                -distance_between_buffers $(CTS_BUF_DISTANCE) \
                                -sink_clustering_size $(CTS_CLUSTER_SIZE) -clk_nets clk

# The flow's own repair after the tree is skipped. post_cts.tcl repairs once
# the SDC has been read again on the propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_FLOW)/post_cts.tcl
export CTRL_SDC               = $(CTRL_FLOW)/ctrl.sdc

# -----------------------------------------------------------------------------
# Fill cells and final reports
# -----------------------------------------------------------------------------
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL  = $(CTRL_FLOW)/corners.tcl
