# The wake-up sequencer (rtl/seq.sv) through the kit's stock OpenROAD flow on ihp-sg13g2.
SEQ_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_FLOW)/../rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW)/seq.sdc
# SDC_FILE is erased before the clock tree stage; the post-tree hook reads this name.
export SEQ_SDC            = $(SEQ_FLOW)/seq.sdc

# Slow and fast corners in one session: the flow repairs both, not only the typical one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 0.1 ns: sign-off's own extraction has differed from the flow's by up to 25 ps.
export HOLD_SLACK_MARGIN = 0.1

# A macro inside the IP: the core sized by utilisation with a small margin for the pins, and a grid
# of its own (pdn.tcl: Metal1 rails, Metal4 straps as its pins, no TopMetal ring).
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1.0
export PDN_TCL           = $(SEQ_FLOW)/pdn.tcl
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too; the root needs a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Port budgets follow the tree: timing repair runs after the SDC is read again (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW)/post_cts.tcl

# Tracks on the cells' grid, and a lighter global-routing adjustment: a third of the routing time.
export MAKE_TRACKS   = $(SEQ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW)/fastroute.tcl

# Fill cells only: no decap cells among them (signoff's closing notes, ihp-sg13g2).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Reset-to-Q arcs timed in every final report (final_pre.tcl); each corner's slack and SDF written
# after the flow's own final report (corners.tcl).
export PRE_FINAL_REPORT_TCL  = $(SEQ_FLOW)/final_pre.tcl
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW)/corners.tcl
