FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# DESIGN
export DESIGN_NAME = sar_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sar_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 50000

# The flow shares the machine, so it gets two threads.
export NUM_CORES = 2

# CORNERS
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl

# CLOCK TREE
# Port delays count from the built tree, so timing is repaired in the hook after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SAR_CAL_SDC = $(SDC_FILE)

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
