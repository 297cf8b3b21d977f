# ----------------------------------------------------------------------------
# config.mk    ORFS design configuration of lvr_ctrl
# ----------------------------------------------------------------------------

export DESIGN_NAME        = lvr_ctrl
export DESIGN_NICKNAME    = lvr_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/lvr_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# ============================================================================
# Cells
# ============================================================================
# The stock Verilog reader is kept, since read_slang turns the enables' reset
# into logic ahead of the latch instead of RESET_B. With the GATE latches
# barred every latch maps to sg13g2_dllrq_1 with GATE_N on clk. The kit's
# delay cells are barred from the macro.
export DONT_USE_CELLS     = sg13g2_dlhq_1 sg13g2_dlhr_1 sg13g2_dlhrq_1 sg13g2_dllr_1 \
                            sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# ============================================================================
# Corners
# ============================================================================
# The stock flow repairs one corner unless both are named. A latch that an
# input reaches while it is open shows zero setup slack at D, which any
# setup margin would call a violation that no repair can mend.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0

# ============================================================================
# Floorplan and placement
# ============================================================================
export CORE_UTILIZATION   = 35
export CORE_MARGIN        = 2.0
export PLACE_DENSITY      = 0.60
export PDN_TCL            = $(PROJECT_ROOT)/flow/pdn.tcl
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(PROJECT_ROOT)/flow/fastroute.tcl
export IO_CONSTRAINTS     = $(PROJECT_ROOT)/flow/pins.tcl

# The ports are inner nets of the macro, a short way from its pins,
# lvr_clock and lvr_timing, so port buffers would only add switching power.
export DONT_BUFFER_PORTS  = 1

# ============================================================================
# Clock
# ============================================================================
# clk is CKL from lvr_clock, which closes the address and data latches too,
# so it reaches the three GATE_N pins as one net without a tree of its own.
export PRE_CTS_TCL        = $(PROJECT_ROOT)/flow/no_clock_tree.tcl

# ============================================================================
# Fill
# ============================================================================
# Decap cells are left out of the fill list.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
