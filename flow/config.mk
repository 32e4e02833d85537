export DESIGN_NAME     = pisvga_trim
export DESIGN_NICKNAME = pisvga_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/pisvga_trim.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both library corners in one session, because the flow repairs only the corners it loads.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The platform's own tracks miss the cell grid.
export MAKE_TRACKS      = $(DESIGN_DIR)/make_tracks.tcl

# CLOCK TREE
# The library's fanout limit of 8 holds for clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# FILL
# Fill goes in after detailed routing, where decap cells are not clean, so the rows get filler only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
