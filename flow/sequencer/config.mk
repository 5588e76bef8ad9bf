# ==============================================================================
# config.mk : ORFS configuration of the column logic
# ==============================================================================

SEQUENCER_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT   := $(abspath $(SEQUENCER_HOME)/../..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = column_logic
export DESIGN_NICKNAME    = column_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES     ?= $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_HOME)/constraint.sdc

# ORFS unsets SDC_FILE before clock tree synthesis, so the post-tree hook
# reads the constraints under this name.
export SEQUENCER_SDC      = $(SEQUENCER_HOME)/constraint.sdc

ifeq ($(strip $(VERILOG_FILES)),)
  $(error no RTL found under $(PROJECT_ROOT)/rtl)
endif

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Synthesis and floorplan
# ------------------------------------------------------------------------------

export ABC_AREA           = 1
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60

export MAKE_TRACKS        = $(SEQUENCER_HOME)/make_tracks.tcl
export FASTROUTE_TCL      = $(SEQUENCER_HOME)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and timing repair
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Repair after the tree runs in the hook, once the port delays follow it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(SEQUENCER_HOME)/post_cts.tcl

export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.3
export TNS_END_PERCENT    = 100

# rst_n reaches the clock gate through the synchronisers' clears, and
# report_checks from such an input never returns.
export SKIP_REPORT_METRICS = 1

# ------------------------------------------------------------------------------
# Finishing
# ------------------------------------------------------------------------------

# Decap cells placed after detailed routing break the rules, so fill only.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
