FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = witmin_ctrl
export DESIGN_NICKNAME = witmin_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/witmin_ctrl.sv $(RTL_DIR)/address_encoder.sv $(RTL_DIR)/wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/witmin_ctrl.sdc

# FLOORPLAN
# The cells take 3513 um^2 after synthesis and 4061 um^2 with the clock tree and repair buffers.
# The core of 74.88 x 75.6 um (20 rows) holds them at a placement density of 0.7; at 0.65 the
# placer would raise its target to 0.68 by itself (GPL-0302). The 17.5 um around it hold the
# power ring.
export DIE_AREA = 0 0 110.4 113.4
export CORE_AREA = 17.76 18.9 92.64 94.5
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too. Timing is repaired after the tree in
# post_cts.tcl, once the SDC has budgeted the ports from the built tree's mean arrival.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export WITMIN_SDC = $(SDC_FILE)

# FINISH
# Decap cells take the free sites of the rows. Their Activ and Metal1 are needed for the deck's
# 35 % global densities, because neither filler places a shape on these layers inside the core.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8
# Worst slack of each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# METAL FILL
# The stock fill step (USE_FILL) fills the core only, which leaves the ring bare. It stays off, and
# fill.tcl fills the whole die. Its rules (WITMIN_FILL_CONFIG) are written by run.sh into the
# work folder: the platform's fill.json with 2 x 2 and 1 x 1 um shapes added on Metal1 to Metal5
# at the platform's spacings. Metal2 and Metal3 shapes are packed at 0.6 um instead of 1.2 um,
# because the core's wiring keeps the fill off most of the core and these two layers would
# otherwise stay below the deck's 35 % (M2.j/k, M3.j/k). The platform's config sets FILL_CONFIG
# after this file, so the rules go by another name.
export USE_FILL = 0
export POST_DENSITY_FILL_TCL = $(FLOW_DIR)/fill.tcl
