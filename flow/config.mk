export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = ihp-sg13g2

TRIM_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(abspath $(TRIM_FLOW_DIR)/../rtl/trim_search.sv)
export SDC_FILE           = $(TRIM_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The power ring takes about 17 um on each side of the core.
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.5

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# CLOCK TREE
# Liberty limits fanout to 8, on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Plain fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
