# ----------------------------------------------------------------------------
# config.mk   stock flow settings of the gain setting latch
# ----------------------------------------------------------------------------

LOGIC_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SC_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM      = sky130hd
export DESIGN_NAME   = bg_gain_sync
export VERILOG_FILES = $(LOGIC_DIR)/bg_gain_sync.sv
export SDC_FILE      = $(LOGIC_DIR)/bg_gain_sync.sdc

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# A smaller die leaves the stock power grid no room for its met5 straps.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The slow view is below the supply range and above its temperature, and
# the fast view above both, so the two bracket every corner of the stage.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
