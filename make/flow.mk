# ----------------------------------------------------------------------------
# flow.mk    stock ORFS flow of lvr_ctrl and its routed netlist
# ----------------------------------------------------------------------------

FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/lvr_ctrl/base
FLOW_SOURCES := rtl/lvr_ctrl.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
                flow/fastroute.tcl flow/run.sh

.PHONY: flow
flow: $(FLOW_RESULTS)/6_final.odb

# A change of any source reruns the whole flow from a clean folder.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	bash flow/run.sh > $(FLOW_WORK).log 2>&1 || { tail -40 $(FLOW_WORK).log >&2; exit 1; }
	@test -f $@
