# TUNE register on sky130hd, for OpenROAD-flow-scripts
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM    = sky130hd
export DESIGN_NAME = unaband_tune

export VERILOG_FILES = $(FLOW_DIR)/../rtl/unaband_tune.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Die and core
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50

# Timing corners
# The stock flow repairs one corner unless given two. Slow is ss at -40 C and 1.60 V, the
# slowest flop in the kit's ss set, and fast is ff at -40 C and 1.95 V, its fastest.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Port budgets follow the clock tree
# The SDC is read again once the tree is built, so that the port delays count from the
# registers' mean clock arrival, and timing is repaired after that.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export UNABAND_SDC            = $(SDC_FILE)
