export DESIGN_NAME = calibration
export PLATFORM    = ihp-sg13g2

export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/calibration.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# CORNERS
# The stock flow repairs only the typical corner unless both extremes are listed.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too, so the leaves are
# clustered by 8 and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired in the hook, after the SDC is read again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export CALIBRATION_SDC = $(SDC_FILE)

# FILL
# Decap cells are left out of the platform's list, as the sign-off tool's
# closing notes for ihp-sg13g2 advise.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
