export DESIGN_NAME = column_ctrl
export PLATFORM    = sky130hd

export FLOW_DIR      := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES  = $(FLOW_DIR)/../rtl/column_ctrl.sv
export SDC_FILE       = $(FLOW_DIR)/constraint.sdc

# Yosys's own reader stops on the 12-bit code's functions, so slang reads the SystemVerilog.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no Liberty at 1.71 V, -20 C or 1.89 V, 85 C. The slow and fast files lie just
# beyond those points.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# THREADS
# On every core the global placer spins against the benches that run beside it, 86 s here for what
# two threads place in 5 s, so the flow takes two.
export NUM_CORES = 2

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# LEGALISATION
export PRE_DETAIL_PLACE_TCL            = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                     = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(FLOW_DIR)/padding.tcl
