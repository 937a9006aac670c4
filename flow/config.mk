# ladlux_ctrl on IHP SG13G2
FLOW_DIR := $(dir $(realpath $(DESIGN_CONFIG)))
LADLUX_ROOT := $(realpath $(FLOW_DIR)/..)

export DESIGN_NAME = ladlux_ctrl
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(LADLUX_ROOT)/rtl/ladlux_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)ladlux_ctrl.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repair stops at its buffer limit (RSZ-0060) once this margin and the
# SDC's hold uncertainty add up to 0.45 ns.
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
# The power ring needs a core of about 100 um, far more than the logic fills.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree as well. At 100 um the root
# drove all 16 leaf buffers, and at 25 um the skew stopped hold repair.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Route
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
# Leave out the decap cells, which break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export OR_SEED = 1

export NUM_CORES = 2
