# ----------------------------------------------------------------------------
# config.mk  stock flow settings of the sequencer
# ----------------------------------------------------------------------------
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ---- design ----------------------------------------------------------------
export DESIGN_NAME        = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ---------------------------------------------------------------
# The stock flow repairs only the typical library unless both extremes are
# listed here.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# ---- floorplan and placement -----------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# ---- clock tree ------------------------------------------------------------
# The Liberty fanout limit of 8 holds for the tree too. At 100 um between
# buffers the root drove all 16 leaf buffers of the 11-bit sequencer.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ---- routing ---------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells stay out of the fill, which routes clean without them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
