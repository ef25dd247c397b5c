export DESIGN_NAME     = venbia_trim
export DESIGN_NICKNAME = venbia_trim
export PLATFORM        = ihp-sg13g2

VENBIA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
VENBIA_ROOT := $(abspath $(VENBIA_FLOW)/..)

export VERILOG_FILES      = $(VENBIA_ROOT)/rtl/venbia_trim.sv
export SDC_FILE           = $(VENBIA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(VENBIA_FLOW)/make_tracks.tcl

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 holds in the tree too. The SDC is read again
# once the tree is built, so that port delays count from its mean arrival,
# and timing is repaired after that.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(VENBIA_FLOW)/post_cts.tcl
export VENBIA_SDC             = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(VENBIA_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
