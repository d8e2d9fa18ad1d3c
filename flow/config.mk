# ORFS configuration of the March C- engine on ihp-sg13g2 (flow/run_flow.sh sets BIST_ROOT)
export DESIGN_NAME     = arow_bist
export DESIGN_NICKNAME = arow_bist
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BIST_ROOT)/rtl/arow_bist.sv
export SDC_FILE      = $(BIST_ROOT)/flow/arow_bist.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# repair at the slow and the fast corner
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.10
export SETUP_SLACK_MARGIN = 0.05

# the Liberty's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS   = $(BIST_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BIST_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2


export NUM_CORES = 2
