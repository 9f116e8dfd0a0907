FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = mrt_ctrl
export DESIGN_NICKNAME = mrt_ctrl
export PLATFORM        = sky130hd

# SOURCES
# The clock gate comes from flow/, on the kit's integrated clock gate.
export VERILOG_FILES = $(ROOT_DIR)/rtl/mrt_sync2.sv $(ROOT_DIR)/rtl/mrt_coarse.sv \
                       $(ROOT_DIR)/rtl/mrt_tapdec.sv $(ROOT_DIR)/rtl/mrt_ctrl.sv \
                       $(FLOW_DIR)/mrt_clkgate_hd.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/mrt_ctrl.sdc

# SDC_FILE is unset after the clock tree is built, so post_cts.tcl reads the SDC under this name.
export MRT_SDC = $(FLOW_DIR)/mrt_ctrl.sdc

# CORNERS
# The kit has no 0 C view, so the slow corner is taken at -40 C and 1.60 V. The fast corner is the project's
# hot one (leakage). The kit's -40 C fast view is about 5% faster, which the early derate covers.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55
export DONT_BUFFER_PORTS = 1

# TIMING REPAIR
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
