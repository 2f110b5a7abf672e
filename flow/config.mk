# ------------------------------------------------------------------------------
# config.mk  ORFS design settings for the sequencer
# ------------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# ---- design ------------------------------------------------------------------

export DESIGN_NAME   = annexbias_seq
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/annexbias_seq.sv)
export SDC_FILE      = $(FLOW_DIR)constraint.sdc

# ---- corners -----------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan ---------------------------------------------------------------

# The power ring needs a core of at least 100 um, set 20 um inside the die.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130

# The stock tracks are off the cell grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# ---- clock tree --------------------------------------------------------------

# The Liberty fanout limit of 8 applies to clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- fill --------------------------------------------------------------------

# Decap cells break rule M1.b in the kit's DRC, so fill cells alone are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
