# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of gauq_test
# ----------------------------------------------------------------------------

GAUQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME        = gauq_test
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(GAUQ_ROOT)/rtl/gauq_test.sv
export SDC_FILE           = $(GAUQ_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Every output of the flow stays under build/flow.
export WORK_HOME          = $(GAUQ_ROOT)/build/flow

# ---- Corners ----------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- Floorplan and placement ------------------------------------------------

# The power ring needs 20 um around a core of at least 100 um. A core of
# 121 um holds the cells at about half of its area. Its lower left corner lies
# on the site width (0.48) and the row height (3.78), so the cells' pins stay
# on the tracks of make_tracks.tcl.
export DIE_AREA           = 0 0 161.28 166.32
export CORE_AREA          = 20.16 22.68 141.12 143.64
export PLACE_DENSITY      = 0.60

# ---- Clock tree -------------------------------------------------------------

# The Liberty fanout limit of 8 holds for the clock nets as well. At 100 um
# the H-tree of clk_ref had no buffers between its root and 16 leaves.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50

# ---- Routing ----------------------------------------------------------------

export MAKE_TRACKS        = $(GAUQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(GAUQ_ROOT)/flow/fastroute.tcl

# Decap cells break M1.b, so only plain fillers are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
