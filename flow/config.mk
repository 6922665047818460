export DESIGN_NAME = tally_logic
export DESIGN_NICKNAME = tally_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(TALLY_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TALLY_ROOT)/flow/tally_logic.sdc

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# A site either side of every cell keeps neighbouring Metal2 pin vias apart, which detailed routing otherwise
# spends most of its iterations on.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# Pins go on the top and bottom edges alone. On the left and right the ring's via stacks from the Metal1 rails to
# TopMetal1 cross Metal2 to Metal5, and a pin beside one gives a spacing error that detailed routing takes minutes
# of stubborn-tile iterations to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export MAKE_TRACKS = $(TALLY_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TALLY_ROOT)/flow/fastroute.tcl

# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
