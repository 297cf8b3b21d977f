# ----------------------------------------------------------------------------
# power.mk    Power split and block benches outside CI
# ----------------------------------------------------------------------------

POWER_DIR    := build/power
SPLIT_CONFIG := benches/power_split.toml

.PHONY: power-split

# The power bench on a copy of the top whose blocks each draw VDDP and VDD
# through a zero-volt source; the deck prints each group's power over the
# worst-data cycles.
power-split: all
	$(PYTHON) scripts/power_split.py --top spice/lavregbank.spice --deck benches/power.sp --out $(POWER_DIR)
	signoff sim $(SPLIT_CONFIG) powersplit --corner tt --out $(POWER_DIR)/run

# ============================================================================
# Block benches of the input stage and the write pulse
# ============================================================================
BLOCK_CONFIG  := benches/blocks.toml
BLOCK_CORNERS ?= tt,ss_cold,ff_hot,sf_hot,fs_hot

.PHONY: blocks

# latchrow gives the latch row's hold, set-up and power, writepulse the
# write pulse and the far cell's flip, at each locked corner.
blocks: all
	signoff sim $(BLOCK_CONFIG) latchrow writepulse --corner $(BLOCK_CORNERS) -j $(CORES) --out build/blocks
