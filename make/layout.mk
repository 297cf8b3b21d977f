# ----------------------------------------------------------------------------
# layout.mk    Drawn core: layout, DRC, LVS and extraction
# ----------------------------------------------------------------------------

CORE_CONFIG := signoff/core.toml
CORE_GDS    := build/gds/lvr_core.gds
CORE_PLOT   := doc/plots/lvr_core.png

.PHONY: layout drc lvs pex layout-plot

# The script takes under a second, so the GDS is always redrawn: a planted
# layout fault edits the script and must never meet a stale GDS.
layout:
	$(PYTHON) layout/draw_core.py -o $(CORE_GDS)

drc: layout
	signoff run $(CORE_CONFIG) --only drc

lvs: layout
	signoff run $(CORE_CONFIG) --only lvs

pex: layout
	signoff extract $(CORE_CONFIG) lvr_core

layout-plot: layout
	$(PYTHON) layout/plot_core.py $(CORE_GDS) -o $(CORE_PLOT)
