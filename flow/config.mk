# TOP
TOP := ketfe_seq
TOP_VERILOG := rtl/ketfe_seq.sv

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = $(TOP)
export DESIGN_NICKNAME = $(TOP)
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(addprefix $(ROOT_DIR)/,$(TOP_VERILOG))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The stock CTS step drops SDC_FILE from its environment, so the post-CTS
# repair reads the constraints under this name.
export KETFE_SDC = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# CLOCK TREE
# The Liberty fanout limit of 8 holds for the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2

# ROUTING
# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed before detailed routing were not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
