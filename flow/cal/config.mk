# =============================================================================
# config.mk                       stock-flow setup of the calibration logic
# =============================================================================
CAL_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = sdm_cal
export DESIGN_NICKNAME    = sdm_cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CAL_HOME)/rtl/sdm_cal.sv
export SDC_FILE           = $(CAL_HOME)/flow/cal/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 holds for clock buffers too. With 100 um
# between buffers the root drove all 16 branches of this small tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ---------------------------------------------------------------- repair
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.2

# ---------------------------------------------------------------- fill, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------- routing
export MAKE_TRACKS   = $(CAL_HOME)/flow/cal/make_tracks.tcl
export FASTROUTE_TCL = $(CAL_HOME)/flow/cal/fastroute.tcl
