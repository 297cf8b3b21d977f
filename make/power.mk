# ----------------------------------------------------------------------------
# power.mk    Power of each block in the power bench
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
