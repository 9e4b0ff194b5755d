export DESIGN_NAME = sdm_ctrl
export DESIGN_NICKNAME = sdm_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sdm_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sdm_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# both library corners, so that repair sees the slow setup and the fast hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid (0.48 um sites, 0.42 um in 3.78 um rows)
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# no decap cells among the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
