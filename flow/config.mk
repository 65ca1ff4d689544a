# ------------------------------------------------------------------------------
# config.mk -- ORFS settings of kq_ctrl on ihp-sg13g2
# ------------------------------------------------------------------------------

export DESIGN_NAME     = kq_ctrl
export DESIGN_NICKNAME = kq_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KAZA_QUAD_ROOT)/rtl/kq_ctrl.sv
export SDC_FILE      = $(KAZA_QUAD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Repair runs against both Liberty corners at once. The derate sits in the SDC.

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

# The platform's tracks miss the cells' grid. These pitches put Metal1 to
# Metal5 on it, and the layer adjustment goes with them.
export MAKE_TRACKS   = $(KAZA_QUAD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KAZA_QUAD_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The kit's Liberty limits fanout to 8, which binds the tree's leaves too.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Final report
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(KAZA_QUAD_ROOT)/flow/final_slack.tcl
