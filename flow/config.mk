# ============================================================================
# config.mk: stock sky130hd flow set-up for the decimator
# ============================================================================

# the project root, one level above this file
PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM           = sky130hd
export DESIGN_NAME        = decimator
export VERILOG_FILES      = $(PROJECT_HOME)/rtl/decimator.sv
export SDC_FILE           = $(PROJECT_HOME)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Repair corners
# ----------------------------------------------------------------------------

SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5 5 75 75
export PLACE_DENSITY = 0.60
