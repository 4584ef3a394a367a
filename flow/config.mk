# Trim decoder on the stock flow

export DESIGN_NAME = trim_decoder
export PLATFORM = ihp-sg13g2

DECODER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
DECODER_ROOT := $(abspath $(DECODER_FLOW)/..)

# Place and route the netlist that the transistor and gate-level benches simulate, written by
# make rtl, rather than a second synthesis of the RTL
export VERILOG_FILES = $(DECODER_ROOT)/rtl/trim_decoder.sv
export SYNTH_NETLIST_FILES = $(DECODER_ROOT)/build/rtl/trim_decoder_syn.v
export SDC_FILE = $(DECODER_FLOW)/trim_decoder.sdc

# Time both Liberty corners, with margin for hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um, placed 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# Clock tree
# The only clock is virtual, so no tree is built. Port budgets are repaired after the tree step
# from the constraints, and the Liberty fanout limit of 8 is kept for any buffer tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECODER_FLOW)/post_cts.tcl
export DECODER_SDC = $(SDC_FILE)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid, so Metal1 to Metal5 get the cells' pitches
export MAKE_TRACKS = $(DECODER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DECODER_FLOW)/fastroute.tcl
# Fill without decap cells, which break rule M1.b of the kit's DRC deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
