# Sequencer flow on IHP SG13G2

export DESIGN_NAME = ringadc_seq
export DESIGN_NICKNAME = ringadc_seq
export PLATFORM = ihp-sg13g2

export SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(SEQ_FLOW_DIR)/../rtl/ringadc_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export SEQ_SDC = $(SDC_FILE)

# Time both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Repair after the tree in post_cts.tcl, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl

# Keep clock tree fanout within the library's limit of 8
# Buffers are spaced 40 um apart because at 100 um the root drove all 16 leaf buffers of this
# small tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# Align tracks with the cell grid
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
