#-------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings for the sequencer
#-------------------------------------------------------------------------------

FLECAM_FLOW := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME     = flecam_seq
export DESIGN_NICKNAME = flecam_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(FLECAM_FLOW)../rtl/flecam_seq.sv
export SDC_FILE        = $(FLECAM_FLOW)constraint.sdc

# Two threads, so the flow fits the two cores of a CI job
export NUM_CORES       = 2

#------------------------------------------------------------------ floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# A site of room beside every cell frees pin access on Metal2, where the
# router otherwise spends most of its iterations.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

#------------------------------------------------------------------ corners
# Both corners are repaired, so that the slow corner's setup and the fast
# corner's hold are met in the same run.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

#------------------------------------------------------------------ clock tree
# The Liberty fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

#------------------------------------------------------------------ routing
# Tracks on the cells' own grid, and a lighter layer adjustment, route in a
# third of the platform's time.
export MAKE_TRACKS    = $(FLECAM_FLOW)make_tracks.tcl
export FASTROUTE_TCL  = $(FLECAM_FLOW)fastroute.tcl

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
