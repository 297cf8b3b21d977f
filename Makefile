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

export PDK_ROOT ?= /opt/pdk

.PHONY: all netlist stimulus sim test signoff clean
all: logic netlist stimulus

include make/logic.mk
include make/tables.mk

# ============================================================================
# Generated netlists and stimulus
# ============================================================================
netlist:
	$(PYTHON) scripts/gen_core.py --rows $(ROWS) --seg $(SEG) -o spice/lvr_core.spice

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

sim: logic
	@test -n "$(SIM_CORNER)" || { echo "no locked corner is $(CORNER) at $(TEMP) C" >&2; exit 1; }
	signoff sim $(CONFIG) farrow --corner $(SIM_CORNER) --at speed=$(SPEED)
	@if [ "$(SIM_CORNER)" = tt ]; then signoff sim $(CONFIG) pattern --corner tt; fi

# ============================================================================
# Tests and sign-off
# ============================================================================
test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
