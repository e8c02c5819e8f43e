CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# DESIGN
export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(CTRL_FLOW_DIR)/../rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the SDC goes there under its own name.
export CTRL_SDC = $(SDC_FILE)

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# The platform's grid puts TopMetal1 straps 13.6 um into the core, and it stops on a core
# under about 54 um wide, so the core is far larger than the few cells need.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree as well, so leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl

# ROUTING
# Tracks on the cells' grid; the platform's tracks miss it.
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# FILL
# The platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW_DIR)/corners.tcl
