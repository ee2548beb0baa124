# ---------------------------------------------------------------------------
# config.mk  sar_ctrl through OpenROAD-flow-scripts on sky130hd
# ---------------------------------------------------------------------------

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT    ?= /opt/pdk
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/sar_ctrl.sv
export SDC_FILE      = $(FLOW_SOURCE)/sar_ctrl.sdc

# Library corners
# The column runs at 1.71 to 1.89 V and -20 to 85 C; the kit's nearest views
# outside that range are used, 1.60 V at 100 C and 1.95 V at -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Clock tree
# The stock buffer choice builds the tree of clkbuf_16, which at 40 MHz took
# about 70 % of the block's estimated power; 41 registers need no more than
# clkbuf_4.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# Repair and routing
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2
export OR_SEED            = 1

# Worst slack at each corner, on the extracted final layout
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/slack.tcl
