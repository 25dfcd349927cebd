# Sequencer on the ihp-sg13g2 stock flow
BIRCA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(BIRCA_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(BIRCA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES = 2

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core's corners lie on both track pitches (0.48 um and 0.42 um) and on the 3.78 um rows.
# The power ring needs a core of at least 100 um and 20 um between core and die.
export DIE_AREA = 0 0 161.28 166.32
export CORE_AREA = 20.16 22.68 141.12 143.64
export MAKE_TRACKS = $(BIRCA_ROOT)/flow/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 applies to the tree too, leaves and root alike.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(BIRCA_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
