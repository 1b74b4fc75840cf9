FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/wake_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.5

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty allows a fanout of 8, and the tree obeys it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells left out of the fill because placed late they break the route.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Detailed routing takes every core by default, on a machine that is shared.
export NUM_CORES ?= 2
