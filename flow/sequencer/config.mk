# Sequencer on the stock flow, ihp-sg13g2
SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(SEQUENCER_FLOW)/../../rtl/sequencer.sv)
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow's own copies of the Liberty are an older revision than the kit's,
# so every corner reads the kit's, as sign-off does.
export TYP_LIB_FILES = $(SEQUENCER_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(SEQUENCER_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.76 18.9 77.28 75.6
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl

# The Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# The fill goes in after detailed routing, which never sees it, so decap cells
# with Metal1 inside the row are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
