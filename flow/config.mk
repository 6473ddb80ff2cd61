# ------------------------------------------------------------------------------
# config.mk  --  ORFS settings of the sequencer on sg13g2_stdcell
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------ design
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------ corners
# The stock flow repairs one corner unless it is given both.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------ floorplan
export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cells' grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/tracks.tcl

# ------------------------------------------------------------------ clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------ routing
export FASTROUTE_TCL      = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap cells break the rules next to routed cells, so only fill cells are
# used, and they are placed before detailed routing so that it sees them.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl

export OR_SEED            = 1
