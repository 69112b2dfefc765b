# Self-test sequencer on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME = selftest_seq
export DESIGN_NICKNAME = selftest_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/selftest_seq.sv
export SYNTH_HDL_FRONTEND = slang

# Give ABC the period in ps, since the SDC is in ns
export ABC_CLOCK_PERIOD_IN_PS = 20000

# constraints
# SDC_FILE is unset after synthesis, so the hooks read the same file under
# their own name.
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# corners
# The receiver runs from 1.62 V to 1.98 V and -40 C to 125 C. The kit's
# slowest supply in range is 1.60 V, and at that supply its -40 C library is
# slower than its 100 C one (temperature inversion), so ss_n40C_1v60 is the
# slow corner. The fast corner is ff at -40 C and 1.95 V, the kit's highest
# supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45

# hooks
# The tree's own timing repair is replaced by one that first re-reads the SDC,
# so that the port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
