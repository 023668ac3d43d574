# Output logic on the stock flow

export DESIGN_NAME = output_logic
export DESIGN_NICKNAME = output_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HARFLASH_ROOT)/rtl/output_logic.sv
export SDC_FILE = $(HARFLASH_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# a small core inside room for the supply rings
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.6

# Buffer the outputs alone, because the rows come straight from the ROM as in the transistor view.
# DCLK needs its buffer: on the OCK net itself its generated clock stops the tree builder (CTS-0114).
export BUFFER_PORTS_ARGS = -outputs

# repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid
export MAKE_TRACKS = $(HARFLASH_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HARFLASH_ROOT)/flow/fastroute.tcl
