# ----------------------------------------------------------------------------
# Makefile    Build, simulation and sign-off targets of lavregbank
# ----------------------------------------------------------------------------

PYTHON  ?= python3
ROWS    ?= 16
SEG     ?= 8
CORNER  ?= tt
TEMP    ?= 27
SPEED   ?= 1
CONFIG  := signoff/lavregbank.toml
# sign-off runs one ngspice deck on each core
CORES   ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk

.PHONY: all install netlist stimulus sim test clean
all: logic flow routed netlist stimulus layout

include make/logic.mk
include make/flow.mk
include make/tables.mk
include make/corners.mk
include make/layout.mk
include make/model.mk
include make/power.mk

# ============================================================================
# Tools
# ============================================================================
# ngspice, Yosys, Icarus, OpenROAD and signoff come with the machine and are
# only checked.
install:
	@command -v patch >/dev/null || { apt-get update -q && apt-get install -y -q patch; }
	@for tool in ngspice yosys iverilog vvp openroad signoff patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "no ihp-sg13g2 under $(PDK_ROOT)" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib gdstk==1.0.3

# ============================================================================
# Generated netlists and stimulus
# ============================================================================
# The drawn core's schematic has no wire chains (SEG=0) and is committed.
# The read-path slice keeps eight-segment chains, since it is never drawn.
# With SEG above 0 the chained core for schematic studies goes to build/.
SLICE_SEG := 8

netlist:
	$(PYTHON) scripts/gen_core.py --rows $(ROWS) --seg 0 -o spice/lvr_core.spice
	mkdir -p build/netlist
	$(PYTHON) scripts/gen_core.py --rows $(ROWS) --seg $(SLICE_SEG) -o build/netlist/lvr_core_seg$(SLICE_SEG).spice \
	  --slice benches/readpath_slice.inc
	@if [ "$(SEG)" != 0 ] && [ "$(SEG)" != $(SLICE_SEG) ]; then \
	  echo "$(PYTHON) scripts/gen_core.py --rows $(ROWS) --seg $(SEG) -o build/netlist/lvr_core_seg$(SEG).spice" && \
	  $(PYTHON) scripts/gen_core.py --rows $(ROWS) --seg $(SEG) -o build/netlist/lvr_core_seg$(SEG).spice; fi

stimulus:
	$(PYTHON) benches/preload.py
	$(PYTHON) benches/power_stim.py

# ============================================================================
# One farrow run at one condition
# ============================================================================
# CORNER and TEMP pick a locked corner (ss and -40 give ss_cold), or CORNER
# names one.  At tt the checkerboard and its inverse run as well.
CORNER_tt_27   := tt
CORNER_ss_-40  := ss_cold
CORNER_ff_85   := ff_hot
CORNER_sf_85   := sf_hot
CORNER_fs_85   := fs_hot
SIM_CORNER      = $(or $(CORNER_$(CORNER)_$(TEMP)),$(filter tt ss_cold ff_hot sf_hot fs_hot,$(CORNER)))

sim: all
	@test -n "$(SIM_CORNER)" || { echo "no locked corner is $(CORNER) at $(TEMP) C" >&2; exit 1; }
	signoff sim $(CONFIG) farrow --corner $(SIM_CORNER) --at speed=$(SPEED)
	@if [ "$(SIM_CORNER)" = tt ]; then signoff sim $(CONFIG) pattern --corner tt; fi

# ============================================================================
# Tests and sign-off
# ============================================================================
# Every configuration in signoff/ runs whole, each after the other so that
# both have every core.  A failed one does not stop the next.
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(CORES) $$config || status=1; done; exit $$status

clean:
	rm -rf build
