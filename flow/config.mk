export DESIGN_NAME = steer_seq
export DESIGN_NICKNAME = steer_seq
export PLATFORM = sky130hd

export STEER_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export STEER_SDC = $(STEER_FLOW_DIR)/steer_seq.sdc
export VERILOG_FILES = $(abspath $(STEER_FLOW_DIR)/../rtl/steer_seq.sv)
export SDC_FILE = $(STEER_SDC)

# synthesis maps on the typical Liberty, about 2.5 times faster than ss_n40C_1v60, so the
# mapper gets the clock period scaled by that, with some margin for the wires
export ABC_CLOCK_PERIOD_IN_PS = 600

export CORE_UTILIZATION = 30
# pins kept clear of the rails at the core edge, which met2 and met3 pins touched at the
# default margin
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100

# setup at the slower slow corner, hold at the faster fast one
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_*

# timing is repaired once the tree is built, in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(STEER_FLOW_DIR)/post_cts.tcl
export PRE_CTS_TCL = $(STEER_FLOW_DIR)/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(STEER_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(STEER_FLOW_DIR)/padding.tcl
