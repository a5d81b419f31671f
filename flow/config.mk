# Front-end logic on the stock OpenROAD flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# design
export DESIGN_NAME = frontend_logic
export DESIGN_NICKNAME = frontend_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_sar.sv \
                      $(PROJECT_DIR)/rtl/dc_track.sv \
                      $(PROJECT_DIR)/rtl/frontend_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/frontend_logic.sdc

# Time the slow and fast Liberty corners in every step, because the flow repairs
# only the corners it is given. Together they bracket VDDD (1.08 V to 1.32 V).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Put the routing tracks on the cells' own grid (0.48 µm across, 0.42 µm up),
# which the platform's tracks miss.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# filler cells only, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of each corner after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# run
export OR_SEED = 1
export NUM_CORES ?= 3
