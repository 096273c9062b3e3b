# ==============================================================================
# config.mk: OpenROAD flow settings for the slice logic
# ==============================================================================

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = hs_logic
export DESIGN_NICKNAME = hs_logic
export PLATFORM        = ihp-sg13g2
export WORK_HOME       = $(LOGIC_ROOT)/build/flow

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(LOGIC_ROOT)/rtl/, \
                              hs_prbs.sv hs_zq.sv hs_train.sv hs_regs.sv hs_ctrl.sv \
                              rx_gear.sv tx_gear.sv hs_logic.sv)
export SDC_FILE           = $(LOGIC_ROOT)/flow/hs_logic.sdc
export SYNTH_ARGS         = -noabc

# Most of the logic runs at 125 MHz with slack to spare, so ABC maps for area
export ABC_AREA = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The power ring needs a core of at least 100 um, 20 um inside the die
export CORE_UTILIZATION = 45
export CORE_MARGIN      = 20
export PLACE_DENSITY    = 0.55

# Timing-driven global placement stops on an assertion in the rebuffer's
# required times with two corners loaded, so placement is wirelength driven.
export GPL_TIMING_DRIVEN = 0

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# The pair hand-off delay goes in ahead of the repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_ROOT)/flow/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

# The platform's tracks miss the cell grid, which triples the detailed
# router's time. These pitches match the cells.
export MAKE_TRACKS   = $(LOGIC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells go in the gaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# One core, beside the tests and the lane's decks. Two threads cut the
# detailed router's wall time by a third and doubled its CPU (1,103 s wall,
# 2,021 CPU s for the whole flow).
export NUM_CORES = 1
export OR_SEED   = 1
