# dsm_digital through the stock flow, platform ihp-sg13g2
export DESIGN_NAME = dsm_digital
export DESIGN_NICKNAME = dsm_digital
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dsm_digital.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/dsm_digital.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export DIE_AREA = 0 0 110 110
export CORE_AREA = 25 25 85 85
export PLACE_DENSITY = 0.5

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty allows a fanout of 8, and the clock tree must keep it too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
