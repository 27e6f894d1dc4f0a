# zcs_search on sky130hd, read by the stock flow through DESIGN_CONFIG

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
CELL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = zcs_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/zcs_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Timing corners
# The slow view is the kit's lowest-supply Liberty (1.28 V, -40 C), the one
# nearest the macro's 0.8 V rail. Hold is repaired against the fastest view.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(CELL_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Delay cells
# At the macro's 0.8 V rail a clkdlybuf4s50_1, which the flow once took for
# the port buffers, delays CODE by about 3 us at ss and 0 C, so the kit's
# delay cells are kept out.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate4sd* sky130_fd_sc_hd__dlymetal6s*

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# conb_1 spacing
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
