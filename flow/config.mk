# Sequencer in the stock OpenROAD flow
FLOW_SRC := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
RTL_SRC  := $(abspath $(FLOW_SRC)/../rtl)

export DESIGN_NAME     = sequencer_top
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SRC)/sequencer_top.sv $(RTL_SRC)/sequencer.sv
export SDC_FILE      = $(FLOW_SRC)/sequencer.sdc

# Yosys's own Verilog frontend stops on the functions in the RTL, so we read it with slang.
export SYNTH_HDL_FRONTEND = slang

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The flow repairs only the corners it is given, so we give it both ends.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks and layer adjustment
export MAKE_TRACKS   = $(FLOW_SRC)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# Decap cells break rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
