# ----------------------------------------------------------------------------
# corners.mk    Crossing-corner runs outside CI
# ----------------------------------------------------------------------------

CROSSING        := corners/crossing.toml
CORNERS_DIR     := build/corners
CROSS_SUPPLY    := ss_hot,sf_cold,ff_low,ff_cold
CROSS_WIRES     := ff_wcs,ss_bcs
CROSS_BENCHES   ?= farrow wake readpath holdsnm

.PHONY: corners
# Each sweep keeps going after a failed corner, so that every figure of the
# record is printed; the target fails at the end if any sweep failed.
corners: all
	@mkdir -p $(CORNERS_DIR)
	@status=0; \
	signoff sim $(CROSSING) $(CROSS_BENCHES) -j $(CORES) --samples 0 \
	  --corner $(CROSS_SUPPLY) --out $(CORNERS_DIR)/supply \
	  > $(CORNERS_DIR)/supply.log 2>&1 || status=1; \
	signoff sim $(CROSSING) farrow -j $(CORES) --samples 0 \
	  --corner $(CROSS_WIRES) --out $(CORNERS_DIR)/wires \
	  > $(CORNERS_DIR)/wires.log 2>&1 || status=1; \
	tail -n 40 $(CORNERS_DIR)/supply.log $(CORNERS_DIR)/wires.log; exit $$status
