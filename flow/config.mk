export DESIGN_NAME = gabrel_logic
export DESIGN_NICKNAME = gabrel_logic
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)..)

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# The platform maps adders to chains of full-adder cells, whose carries ripple through 1 ns a bit at the slow corner.
# Left to ABC, they become carry-lookahead logic.
export ADDER_MAP_FILE =
export SYNTH_ARGS = -noabc

# Majority, four-way multiplexer and three- and four-input OR and NOR cells are two to three times slower than NAND
# and AOI logic at the slow corner, and ABC builds carry chains and selections from them, so they are kept out.
# The enable flip-flops edfxtp and edfxbp come in one size only. At the slow corner edfxtp takes 1.0 ns from clock
# to output and 0.57 ns of setup, against 0.6 and 0.15 to 0.3 ns for dfxtp behind a multiplexer, so both are kept
# out too.
export DONT_USE_CELLS = sky130_fd_sc_hd__maj3_* sky130_fd_sc_hd__mux4_* sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4* \
  sky130_fd_sc_hd__and4* sky130_fd_sc_hd__nor4* sky130_fd_sc_hd__o311* sky130_fd_sc_hd__o41* sky130_fd_sc_hd__a2111* \
  sky130_fd_sc_hd__edfxtp_* sky130_fd_sc_hd__edfxbp_*

# the flow unsets SDC_FILE before the tree is built, so the post-tree step reads the constraints under this name
export GABREL_SDC = $(FLOW_DIR)gabrel_logic.sdc
export SDC_FILE = $(GABREL_SDC)

# corners
# Slow: ss_100C_1v60 has the specification's 100 C, and its 1.60 V lies below 1.71 V, so delays are overstated.
# Fast: ff_n40C_1v95 is 0.06 V above and 40 C below 1.89 V and 0 C, the nearest fast view, and both differences
# make it faster than the corner, so hold is judged with margin. No fast view at 0 C or 1.89 V exists in the kit.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis maps against the slow view, where setup binds. The platform sets LIB_FILES after this file is read.
override export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.70

# routing
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Detailed routing asks for one access point a pin at least rather than its own default, which took its pin access
# from 212 s to 81 s on this design. The arguments are otherwise the flow's own.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -min_access_points 1

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.4
export TNS_END_PERCENT = 100

# port budgets count from the built tree, so timing is repaired after the constraints are read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# each corner's slack in its own report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)padding.tcl
