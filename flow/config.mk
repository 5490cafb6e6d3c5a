# Heltra calibration logic (heltra_logic = heltra_cal + heltra_ctrl) through the
# stock OpenROAD-flow-scripts flow for ihp-sg13g2. Read by flow/run_flow.sh,
# which sets FLOW_DIR (this folder) and RTL_DIR and puts WORK_HOME under build/.
export DESIGN_NAME     = heltra_logic
export DESIGN_NICKNAME = heltra_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/heltra_cal.sv $(RTL_DIR)/heltra_ctrl.sv $(RTL_DIR)/heltra_logic.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# the SystemVerilog (enums, always_ff, int parameters) goes through slang
export SYNTH_HDL_FRONTEND = slang

# Corners: the flow repairs setup at the slow and hold at the fast library as
# well as at typical only if both are loaded (SLOW_LIB_FILES and FAST_LIB_FILES
# are the platform's: slow 1.08 V 125 C, fast 1.32 V -40 C).
export CORNERS = slow fast
# 100 ps of hold margin in the flow's own repair: its single nominal extraction
# and its two-corner session differ a little from the one-corner timing that
# flow/sta_corner.tcl reads at the end
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Floorplan: ~300 cells; 30 % utilisation leaves the router room. The core
# margin holds the platform's TopMetal power ring.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The cells' grid: tracks at 0.48 um (x) and 0.42 um (y) on Metal1..Metal5
# (the platform's tracks miss it), and a 0.3 global-routing layer adjustment.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree: the kit's Liberty allows a fanout of 8, the tree's too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree is done in flow/post_cts.tcl, with the SDC read
# again once the tree is built (its clock is then propagated).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HELTRA_SDC   = $(FLOW_DIR)/constraint.sdc

# Fill: filler cells only; the platform's decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
