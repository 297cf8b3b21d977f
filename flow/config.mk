# ----------------------------------------------------------------------------
# config.mk    ORFS design configuration of lvr_ctrl
# ----------------------------------------------------------------------------

export DESIGN_NAME        = lvr_ctrl
export DESIGN_NICKNAME    = lvr_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/lvr_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Corners
# ============================================================================
# The stock flow repairs one corner unless both are named.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ============================================================================
# Floorplan and placement
# ============================================================================
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(PROJECT_ROOT)/flow/fastroute.tcl
export IO_CONSTRAINTS     = $(PROJECT_ROOT)/flow/pins.tcl

# The ports are inner nets of the macro, a short way from its pin buffers,
# decoders and drivers, so port buffers would only add switching power.
export DONT_BUFFER_PORTS  = 1

# ============================================================================
# Clock tree
# ============================================================================
# Liberty's fanout limit of 8 binds the clock nets as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ============================================================================
# Fill
# ============================================================================
# Decap cells are left out of the fill list.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
