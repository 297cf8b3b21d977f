# ----------------------------------------------------------------------------
# logic.mk    lvr_ctrl synthesis and SPICE netlist
# ----------------------------------------------------------------------------

PYTHON     ?= python3
YOSYS      ?= yosys
LOGIC_DIR  := build/logic
KIT_CELLS   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: logic
logic: $(LOGIC_DIR)/lvr_ctrl.spice

# abc needs a writable TMPDIR
$(LOGIC_DIR)/lvr_ctrl.json: rtl/lvr_ctrl.sv scripts/logic.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_DIR)/yosys.log -c scripts/logic.tcl

$(LOGIC_DIR)/lvr_ctrl.spice: $(LOGIC_DIR)/lvr_ctrl.json scripts/netlist_logic.py
	$(PYTHON) scripts/netlist_logic.py --json $< --top lvr_ctrl --kit-spice $(KIT_CELLS) --out $@
