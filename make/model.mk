# ----------------------------------------------------------------------------
# model.mk    Read-path model and its Monte Carlo check
# ----------------------------------------------------------------------------

MODEL_DIR       := build/signoff-model
MC_SAMPLES      ?= 200
MC_CORNER       := ss_cold
MC_CORES        ?= 4

.PHONY: model montecarlo

# ============================================================================
# Model at one corner
# ============================================================================
# CORNER and TEMP pick the corner as for make sim.  The model bench fits the
# model from its block runs and sets its access time beside a whole-macro run,
# and failcurve gives the failure probability at 1.08 V and its curve.
CURVE_CONFIG    := model/curve.toml

model: all
	@test -n "$(SIM_CORNER)" || { echo "no locked corner is $(CORNER) at $(TEMP) C" >&2; exit 1; }
	signoff sim $(CONFIG) model --corner $(SIM_CORNER) --out $(MODEL_DIR)/$(SIM_CORNER)
	signoff sim $(CURVE_CONFIG) failcurve --corner $(SIM_CORNER) --at vdd=1.08 --out $(MODEL_DIR)/failprob-$(SIM_CORNER)

# ============================================================================
# Monte Carlo of the read path
# ============================================================================
# The readpath bench's fixed-seed samples at ss_cold and SPEED=1, beside the
# model's margin at the same point; the record goes to doc/montecarlo.rst.
MC_RUN   = signoff sim $(CONFIG) readpath --corner $(MC_CORNER) --samples $(MC_SAMPLES) --at speed=1 -j $(MC_CORES) --out $(MODEL_DIR)/montecarlo
MC_MODEL = signoff sim $(CONFIG) failprob --corner $(MC_CORNER) --at vdd=1.08 --out $(MODEL_DIR)/montecarlo-model

MC_COMPARE = $(PYTHON) -m model.montecarlo $(MODEL_DIR)/montecarlo/spec/readpath \
  $(MODEL_DIR)/montecarlo-model/spec/failprob/$(MC_CORNER)_vdd_1.08/command.log \
  --out doc/montecarlo.rst --corner $(MC_CORNER)

montecarlo: all
	@mkdir -p $(MODEL_DIR)
	$(MC_RUN) > $(MODEL_DIR)/montecarlo.log 2>&1 || true
	$(MC_MODEL) > $(MODEL_DIR)/montecarlo-model.log 2>&1 || true
	$(MC_COMPARE) --command "$(MC_RUN)" --command "$(MC_MODEL)" --command "$(MC_COMPARE)"
