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
# sign-off runs this many ngspice decks side by side
CORES   ?= 2

export PDK_ROOT ?= /opt/pdk

.PHONY: all install netlist stimulus sim test clean
all: logic netlist stimulus

include make/logic.mk
include make/tables.mk

# ============================================================================
# Tools
# ============================================================================
# ngspice, Yosys and signoff come with the machine and are only checked.
install:
	@command -v patch >/dev/null || { apt-get update -q && apt-get install -y -q patch; }
	@for tool in ngspice yosys signoff patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "no ihp-sg13g2 under $(PDK_ROOT)" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib

# ============================================================================
# Generated netlists and stimulus
# ============================================================================
netlist:
	$(PYTHON) scripts/gen_core.py --rows $(ROWS) --seg $(SEG) -o spice/lvr_core.spice --slice benches/readpath_slice.inc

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
test: all
	$(PYTHON) -m pytest -q tests
	signoff run -j $(CORES) $(CONFIG)

clean:
	rm -rf build
