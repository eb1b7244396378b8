# ----------------------------------------------------------------------
# config.mk -- stock OpenROAD flow of trim_search on sky130hd
# ----------------------------------------------------------------------
export DESIGN_NAME = trim_search
export PLATFORM    = sky130hd

# design sources
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/trim_search.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# library corners
LIBERTY_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5.52 5.44 54.28 54.4
export PLACE_DENSITY  = 0.50

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# run
export OR_SEED   = 42
export NUM_CORES = 2
