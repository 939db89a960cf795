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

# A core of 100 x 102 um on the site grid (0.48 x 3.78 um), 20 um or more inside the die: room for
# the platform's TopMetal ring (4.5 + 5 + 2 + 5 um). Both areas exclude CORE_UTILIZATION: the
# floorplan takes one method only (about 7 % of the core is used).
export DIE_AREA  = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74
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

# Slack of each corner, written after the flow's own final report.
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW)/corners.tcl
