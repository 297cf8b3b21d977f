# ----------------------------------------------------------------------------
# flow.mk    stock ORFS flow of lvr_ctrl and its routed netlist
# ----------------------------------------------------------------------------

FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/lvr_ctrl/base
FLOW_SOURCES := rtl/lvr_ctrl.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
                flow/fastroute.tcl flow/pins.tcl flow/pdn.tcl flow/no_clock_tree.tcl flow/run.sh

.PHONY: flow routed
flow: $(FLOW_RESULTS)/6_final.odb
routed: $(FLOW_WORK)/lvr_ctrl_routed.spice

# A change of any source reruns the whole flow from a clean folder.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	bash flow/run.sh > $(FLOW_WORK).log 2>&1 || { tail -40 $(FLOW_WORK).log >&2; exit 1; }
	@test -f $@

# The transistor benches take the routed block with its wire capacitance.
$(FLOW_WORK)/lvr_ctrl_routed.spice: $(FLOW_RESULTS)/6_final.odb $(LOGIC_DIR)/lvr_ctrl.spice scripts/routed_netlist.py
	$(PYTHON) scripts/routed_netlist.py --verilog $(FLOW_RESULTS)/6_final.v --spef $(FLOW_RESULTS)/6_final.spef \
	  --kit-spice $(KIT_CELLS) --ports-from $(LOGIC_DIR)/lvr_ctrl.spice --top lvr_ctrl --out $@
