# Lane logic on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = rx_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,sync.sv deser2.sv cdr.sv prbs_check.sv \
	offset_cal.sv boost_search.sv sequencer.sv rx_logic.sv)
export SDC_FILE = $(FLOW_DIR)/rx_logic.sdc

# Slow and fast corners, both repaired, with the 5 % derate of the SDC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and global routing with room to spare
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decaps, placed before detailed routing (flow/fill.tcl)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Global routing without its own timing repair
# On this design the repair's incremental reroute stopped with GRT-0116 at 35 and 45 %
# utilisation while the congestion report showed no overflow.
export SKIP_INCREMENTAL_REPAIR = 1
