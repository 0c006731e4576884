# warbl logic through the stock OpenROAD flow on sky130hd

WARBL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = warbl_logic
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(WARBL_ROOT)/rtl/sequencer.sv \
                       $(WARBL_ROOT)/rtl/counter.sv \
                       $(WARBL_ROOT)/rtl/warbl_logic.sv
export SDC_FILE = $(WARBL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis
# The flow hands the SDC's period to ABC as picoseconds, and our SDC is in ns, so we give ABC
# the 10 MHz period ourselves. Area mapping is enough at this clock.
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA = 1

# Library corners
# Synthesis maps at typical. Placement, tree and routing repairs see both ends of the supply
# and temperature range, because the stock flow repairs a single corner otherwise.
WARBL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WARBL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(WARBL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Timing repair
# Hold is repaired 0.1 ns past zero to cover the step from the flow's parasitic estimates to
# the extracted wires.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Tie cells
export PRE_DETAIL_PLACE_TCL = $(WARBL_ROOT)/flow/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(WARBL_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(WARBL_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WARBL_ROOT)/flow/tie_padding.tcl
