export DESIGN_NAME = bauvik_datapath
export PLATFORM = sky130hd

export VERILOG_FILES = $(BAUVIK_RTL)
export SDC_FILE = $(BAUVIK_FLOW)/datapath.sdc
export SYNTH_HDL_FRONTEND = slang

# SLOW AND FAST CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# The ports are budgeted from the built tree, so timing is repaired once
# the SDC has been read again after clock tree synthesis.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BAUVIK_FLOW)/post_cts.tcl
export BAUVIK_SDC = $(BAUVIK_FLOW)/datapath.sdc
