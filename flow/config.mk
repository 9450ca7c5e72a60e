FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = alrmix_sar
export DESIGN_NICKNAME = alrmix_sar
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/alrmix_sar.sv
export SDC_FILE           = $(FLOW_DIR)/alrmix_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both corners are cold, because at 1.6 V the cells are slower at -40 C than at 100 C.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The search has a few dozen cells. The die is fixed at 60 um, which holds two straps of the met4 and
# met5 grid (27 um pitch).
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
