FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = alrmix_sar
export DESIGN_NICKNAME = alrmix_sar
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/alrmix_sar.sv
export SDC_FILE           = $(FLOW_DIR)/alrmix_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both are cold: at 1.6 V the cells are slower at -40 C than at 100 C.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A few dozen cells: the die is fixed at two met5 strap pitches, so that the grid has straps to connect.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
